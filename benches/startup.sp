* ldo start-up: VIN from 0 V to {vdd} in 10 us, every node starting at 0 V

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc 0 pwl(0 0 10u {vdd})
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* A resistor that draws {iload} at 1.2 V stands for the load, because a current sink would pull VOUT
* below VSS before the regulator has started. At no load it is 1.2 Tohm.
Vsense VSENSE VOUT dc 0
Rload VOUT LOAD {1.2 / max(iload, 1e-12)}
Vload LOAD 0 dc 0
Cload VOUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* schedule and step limit of amesize/measure/settle.py; only the last 60 us are written
tran 20n 510u 450u 20n uic
let vout = v(vout)
wrdata startup.dat vout
.endc

.end
