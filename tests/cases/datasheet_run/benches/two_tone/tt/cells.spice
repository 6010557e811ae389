* The cells of bench two_tone
* core, extracted by Magic
