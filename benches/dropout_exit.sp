* ldo leaving dropout: VIN from 1.15 V to {vdd} in 10 us

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc 1.15 pwl(0 1.15 5u 1.15 15u {vdd})
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load
Vsense VSENSE VOUT dc 0
Iload VOUT LOAD dc {iload}
Vload LOAD 0 dc 0
Cload VOUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* schedule and step limit of amesize/measure/settle.py; only the last 60 us are written
tran 20n 515u 455u 20n
let vout = v(vout)
wrdata dropout_exit.dat vout
.endc

.end
