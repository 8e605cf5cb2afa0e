* ldo operating point
.lib {lib} tt
.temp 27
{options}
.include {cells}/ldo_pass.spice
.include {cells}/ldo.spice
Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo
Vin VIN 0 dc {vin}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6
Vsense VSENSE VOUT dc 0
Iload VOUT 0 dc {load}
.control
op
let vout_mv = v(vout) * 1e3
print vout_mv
.endc
.end
