* The cells of bench p1db_high
* core, extracted by Magic
