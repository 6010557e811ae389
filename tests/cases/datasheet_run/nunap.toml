include = "signoff/nunap.limits.toml"

[[spec]]
name = "range_ratio_mismatch"
figure = "bias_step.range_ratio"
min = 0.4
max = 0.6
samples = 10

[[spec]]
name = "iref_headroom"
figure = "power.iref_headroom_v"
min = 0.3
unit = "V"

[[spec]]
name = "bias_overshoot_pin"
figure = "bias_step.overshoot_pct"
max = 10
unit = "%"
at = {iref_cap = ["2p", "5p", "20p"]}
