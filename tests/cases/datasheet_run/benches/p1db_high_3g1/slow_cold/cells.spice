* The cells of bench p1db_high_3g1
* core, extracted by Magic
