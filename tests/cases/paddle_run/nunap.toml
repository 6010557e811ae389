include = "tests/cases/paddle_run/limits.toml"

[[spec]]
name = "k_high_above"
figure = "sp_high.k_above_min"
min = 1.001

[[spec]]
name = "k_low_above"
figure = "sp_low.k_above_min"
min = 1.001
