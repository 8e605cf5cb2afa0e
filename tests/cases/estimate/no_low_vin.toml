# no corner at VIN 1.4 V
[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.5
temp = 100

[[corner]]
name = "ff_hot_rhigh"
process = "ff"
vdd = 1.8
temp = 100
res = "high"
cap = "high"
