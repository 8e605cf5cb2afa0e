* ldo dc: a deck whose warm start has been taken out

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6
Vsense VSENSE VOUT dc 0
Iload VOUT 0 dc 0

.control
dc Iload 0 10m 50u
.endc

.end
