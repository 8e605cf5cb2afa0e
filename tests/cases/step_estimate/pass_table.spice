* pass array over VG and VOUT
{models}
.temp {temp}
.include {cells}/ldo_pass.spice
Xp VIN VOUT G ldo_pass
Vin VIN 0 {vdd}
Vg G 0 0
Vo VOUT 0 1.2
.control
set wr_singlescale
set wr_vecnames
save all @m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[qg]
dc vg 0 1.4 0.002 vo 0.2 1.2 0.025
let id_a = i(vo)
let q_c = -@m.xp.xm1.msky130_fd_pr__pfet_01v8_lvt[qg]
wrdata table.dat id_a q_c
.endc
.end
