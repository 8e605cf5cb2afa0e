* Two fingers fed through a met3 strap, for the wiring reading's hand calculation
.subckt strap_short VIN VOUT GATE
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2
.ends strap_short

.subckt strap_long VIN VOUT GATE
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2
.ends strap_long
