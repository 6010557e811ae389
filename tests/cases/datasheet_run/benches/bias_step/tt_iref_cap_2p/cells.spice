* The cells of bench bias_step
* core, extracted by Magic
