# sf_hot with values unlike the sign-off file, so a test can tell where they came from
[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.5
temp = 85
