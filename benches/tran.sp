* ldo load step: 0 to 10 mA in 1 us, held, back to 0 in 1 us

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load; the ramp times are those of amesize/measure/tran.py
Vsense VSENSE VOUT dc 0
Iload VOUT LOAD dc 0 pwl(0 0 5u 0 6u 10m 30u 10m 31u 0)
Vload LOAD 0 dc 0
Cload VOUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* A 2 ns step limit resolves the lowest output, which comes early in the rising ramp (reports/ldo_schematic.md)
tran 1n 55u 0 2n
let vout = v(vout)
let iload = i(vload)
wrdata tran.dat vout iload
.endc

.end
