* The second stage's pull device M8 alone, without the enhancement
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
XM8 PG V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.ends
