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
