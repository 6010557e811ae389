* The cells of bench p1db_low
* core, extracted by Magic
