* Extracted with capacitance only
.subckt two_fingers VIN VOUT GATE
C0 VIN 0 1.2f
C1 VOUT 0 0.8f
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XM2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends two_fingers
