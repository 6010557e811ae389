* The cells of bench supply_ramp
* core, extracted by Magic
