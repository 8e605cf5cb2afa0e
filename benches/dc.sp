* ldo dc: output voltage and quiescent current over loads 0 to 10 mA

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load
Vsense VSENSE VOUT dc 0
Iload VOUT LOAD dc 0
Vload LOAD 0 dc 0

* The kit's HSPICE compatibility mode makes ngspice solve every point of a dc sweep from a fresh
* start, which this regulator reaches only by source stepping. Any event-driven instance sends the
* sweep down ngspice's mixed-signal path instead, which starts each point from the one before.
Awarm warm_start warm_start
.model warm_start d_pulldown

.control
set wr_singlescale
set wr_vecnames

* load points, the same list as LOADS_A in amesize/measure/dc.py: 0, 1u, 10u and 100u from a
* fine sweep, then every 0.25 mA to 10 mA. Each sweep starts from its own no-load solution and
* walks up in small steps, because a fresh operating point at a high load can converge on a
* solution with the amplifier latched. The second sweep steps by 50 uA, because from no load
* to 0.25 mA in one step Newton fails at some corners and the point is solved from a fresh start.
* The sweeps are the plots dc1 and dc2 only while they stay the deck's first two dc analyses.
dc Iload 0 100u 1u
dc Iload 0 10m 50u

* The load column is the current measured in Vload, so a point picked from the wrong index
* of a sweep fails the load check of amesize.measure.dc.
setplot const
let iload_at = vector(44) * 0
let vout_at = vector(44) * 0
let ivin_at = vector(44) * 0
let picks = vector(4)
let picks[1] = 1
let picks[2] = 10
let picks[3] = 100
let point = 0
while point < 4
  let const.iload_at[point] = dc1.i(vload)[picks[point]]
  let const.vout_at[point] = dc1.v(vout)[picks[point]]
  let const.ivin_at[point] = dc1.i(vin)[picks[point]]
  let point = point + 1
end
let point = 1
while point < 41
  let const.iload_at[point + 3] = dc2.i(vload)[point * 5]
  let const.vout_at[point + 3] = dc2.v(vout)[point * 5]
  let const.ivin_at[point + 3] = dc2.i(vin)[point * 5]
  let point = point + 1
end

* wrdata takes one scale from the plot, so the sweep gets a plot of its own
setplot new
let iload = const.iload_at
let vout = const.vout_at
let ivin = const.ivin_at
setscale iload
wrdata dc.dat vout ivin
.endc

.end
