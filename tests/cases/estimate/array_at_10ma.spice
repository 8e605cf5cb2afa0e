* {fingers} fingers at {name}, gate held where it carries 10 mA
.lib {lib} {process}
.temp {temp}
VIN vin 0 {vin}
VD drain 0 {vd}
XM1 drain gate vin vin sky130_fd_pr__pfet_01v8_lvt w={w} l={l} m={fingers}
HSENSE sense 0 VD 1
VTARGET target 0 0.01
VSTART start 0 0.4
EGATE gate start sense target 1e4
.control
op
let array_gate_v = v(gate)
let array_current_a = i(VD)
print array_gate_v array_current_a
.endc
.end
