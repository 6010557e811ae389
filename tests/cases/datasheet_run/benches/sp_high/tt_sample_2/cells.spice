* The cells of bench sp_high
* core, extracted by Magic
