* Two fingers fed from VIN through a shared resistor and one of their own
.subckt two_fingers VIN VOUT GATE
R1 VIN n1 0.3
R2 n1 s1 0.2
R3 n1 s2 0.6
R4 d1 VOUT 0.1
R5 d2 VOUT 0.5
XM1 d1 GATE s1 VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XM2 d2 GATE s2 VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends two_fingers
