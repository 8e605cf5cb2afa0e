* The drains sit on the VOUT pin with no wiring extracted between them
.subckt two_fingers VIN VOUT GATE
R1 VIN n1 0.3
R2 n1 s1 0.2
R3 n1 s2 0.6
XM1 VOUT GATE s1 VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XM2 VOUT GATE s2 VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends two_fingers
