* one finger of {model} at {corner}
.lib {lib} {process}
.temp {temp}
VG g 0 {vg}
VD d 0 {vd}
VB b 0 {vb}
XM1 d g 0 b sky130_fd_pr__{model} w={w_um} l={l_um} nf=1
.control
op
let drain_a = {drain_sign}*i(VD)
let gm_s = @m.xm1.msky130_fd_pr__{model}[gm]
let cgg_f = @m.xm1.msky130_fd_pr__{model}[cgg]
print drain_a gm_s cgg_f
.endc
.end
