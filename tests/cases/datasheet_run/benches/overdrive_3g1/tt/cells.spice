* The cells of bench overdrive_3g1
* core, extracted by Magic
