* ldo line step: VIN from {vdd} to the other end of its range in 1 us, and back 24 us later

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference; 3.2 V less {vdd} is 1.8 V from 1.4 V and 1.4 V from 1.8 V
Vin VIN 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 6u {3.2 - vdd} 30u {3.2 - vdd} 31u {vdd})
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
tran 20n 531u 471u 20n
let vout = v(vout)
wrdata line_step.dat vout
.endc

.end
