* M8 of the standard-threshold nfet, which the operating-point decks do not name
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
XM7 PG V1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=4
XM8 PG V1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4
.ends
