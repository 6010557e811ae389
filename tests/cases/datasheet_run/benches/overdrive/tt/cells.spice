* The cells of bench overdrive
* core, extracted by Magic
