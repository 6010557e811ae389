* The cells of bench overdrive_6g5
* core, extracted by Magic
