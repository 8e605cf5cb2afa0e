# sf_hot left out
[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.4
temp = 100
