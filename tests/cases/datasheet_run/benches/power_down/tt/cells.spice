* The cells of bench power
* core, extracted by Magic
