* The cells of bench esd_iref
* core, extracted by Magic
