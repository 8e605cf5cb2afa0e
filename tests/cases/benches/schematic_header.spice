.lib {lib} tt
.temp 27
.options gminsteps=0
.param vdd=1.6
.include {cells}/ldo_pass.spice
.include {cells}/ldo.spice
