* input pair finger with its body at VIN
.lib {lib} {process}
.temp {temp}
VIN vin 0 {vin}
VREF g 0 {vref}
VD d 0 {drain_v}
IT vin s {finger_a}
XM1 d g s vin sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1
.control
op
let source_v = v(s)
print source_v
.endc
.end
