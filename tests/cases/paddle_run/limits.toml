# Paddle sweep test case: locked part

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain_high"
figure = "sp_high.gain_min_db"
min = 9
unit = "dB"

[[spec]]
name = "k_high"
figure = "sp_high.k_min"
min = 1.001

[[spec]]
name = "gain_low"
figure = "sp_low.gain_min_db"
min = 5
unit = "dB"

[[spec]]
name = "gain_high_mismatch"
figure = "sp_high.gain_min_db"
min = 9
unit = "dB"
samples = 10

[[spec]]
name = "flatness_high"
figure = "sp_high.flatness_db"
max = 1
unit = "dB"
stretch = true
