* The cells of bench overdrive_10g6
* core, extracted by Magic
