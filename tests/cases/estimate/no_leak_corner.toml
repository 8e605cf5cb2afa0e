# ff_hot_rhigh left out
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.4
temp = 100
