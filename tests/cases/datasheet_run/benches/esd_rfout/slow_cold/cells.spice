* The cells of bench esd_rfout
* core, extracted by Magic
