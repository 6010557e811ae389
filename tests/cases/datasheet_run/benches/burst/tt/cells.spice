* The cells of bench burst
* core, extracted by Magic
