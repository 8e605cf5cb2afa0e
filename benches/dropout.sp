* ldo dropout: VIN swept down from 1.8 V at 10 mA load

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load
Vsense VSENSE VOUT dc 0
Iload VOUT LOAD dc 10m
Vload LOAD 0 dc 0

* The kit's HSPICE compatibility mode makes ngspice solve every point of a dc sweep from a fresh
* start, which this regulator reaches only by source stepping. Any event-driven instance sends the
* sweep down ngspice's mixed-signal path instead, which starts each point from the one before.
Awarm warm_start warm_start
.model warm_start d_pulldown

.control
set wr_singlescale
set wr_vecnames

* The sweep replaces {vdd}, so every corner starts from the same 1.8 V point. VOUT cannot rise
* above VIN, so it has surely left the 1% band by 1.188 V, and 1.0 V leaves room below that
* without driving the bias circuits far out of their range.
dc Vin 1.8 1.0 -1m

* the load column is measured in Vload, so amesize.measure.dropout sees a point that lost its load
let vin = "v-sweep"
let vout = v(vout)
let iload = i(vload)
setscale vin
wrdata dropout.dat vout iload
.endc

.end
