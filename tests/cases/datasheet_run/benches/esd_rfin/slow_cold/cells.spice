* The cells of bench esd_rfin
* core, extracted by Magic
