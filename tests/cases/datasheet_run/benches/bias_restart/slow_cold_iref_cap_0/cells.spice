* The cells of bench bias_restart
* core, extracted by Magic
