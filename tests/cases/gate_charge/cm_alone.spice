* Cm alone
.lib {lib} tt
X1 a 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
V1 a 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_f = imag(-i(v1)) / (2 * pi * 1e6)
print c_f
.endc
.end
