* ldo supply rejection: 1 V AC on VIN

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd} ac 1
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load
Vsense VSENSE VOUT dc 0
Iload VOUT 0 dc {iload}
Cload VOUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1 1g
let vout = v(vout)
let vin = v(vin)
wrdata psrr.dat vout vin
.endc

.end
