* ldo loop gain: double injection at the VOUT to VSENSE join

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load
Iload VOUT 0 dc {iload}
Cload VOUT 0 {cload}

* probe, one source active in each AC run (Tian et al., "Striving for small-signal stability")
Vprobe VSENSE VOUT dc 0 ac 1
Iprobe 0 VSENSE dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 100 1 1g

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 1g

* T is worked out by amesize.measure.loop. The voltage run's plot is ac1 only while it
* stays the deck's first AC analysis.
let vout_vinj = ac1.v(vout)
let vsense_vinj = ac1.v(vsense)
let iprobe_vinj = ac1.i(vprobe)
let vout_iinj = v(vout)
let vsense_iinj = v(vsense)
let iprobe_iinj = i(vprobe)
wrdata loop.dat vout_vinj vsense_vinj iprobe_vinj vout_iinj vsense_iinj iprobe_iinj
.endc

.end
