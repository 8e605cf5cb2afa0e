XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=10 l=2 mult=8 m=8
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=1 l=1 mult=1 m=1
