* The cells of bench esd_range
* core, extracted by Magic
