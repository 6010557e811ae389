* The cells of bench esd_vcc
* core, extracted by Magic
