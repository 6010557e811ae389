* The cells of bench sp_low
* core, extracted by Magic
