* ldo dc: output voltage and quiescent current over loads 0 to 10 mA

Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo

* supply, bias and reference
Vin VIN 0 dc {vdd}
Ibias VIN IBIAS dc 1u
Vref VREF 0 dc 0.6

* load, with the sense line joined at the load
Vsense VSENSE VOUT dc 0
Iload VOUT 0 dc 0

.control
set wr_singlescale
set wr_vecnames

* load points, the same list as LOADS_A in amesize/measure/dc.py: 0, 1u, 10u and 100u from a
* fine sweep, then every 0.25 mA to 10 mA. Each sweep starts from its own no-load solution and
* walks up in small steps, because a fresh operating point at a high load can converge on a
* solution with the amplifier latched. The sweeps are the plots dc1 and dc2 only while they stay
* the deck's first two dc analyses.
dc Iload 0 100u 1u
dc Iload 0 10m 0.25m

setplot const
compose loads values 0 1u 10u 100u
+ 0.25m 0.5m 0.75m 1m 1.25m 1.5m 1.75m 2m 2.25m 2.5m
+ 2.75m 3m 3.25m 3.5m 3.75m 4m 4.25m 4.5m 4.75m 5m
+ 5.25m 5.5m 5.75m 6m 6.25m 6.5m 6.75m 7m 7.25m 7.5m
+ 7.75m 8m 8.25m 8.5m 8.75m 9m 9.25m 9.5m 9.75m 10m
let vout_at = loads * 0
let ivin_at = loads * 0
let const.vout_at[0] = dc1.v(vout)[0]
let const.ivin_at[0] = dc1.i(vin)[0]
let const.vout_at[1] = dc1.v(vout)[1]
let const.ivin_at[1] = dc1.i(vin)[1]
let const.vout_at[2] = dc1.v(vout)[10]
let const.ivin_at[2] = dc1.i(vin)[10]
let const.vout_at[3] = dc1.v(vout)[100]
let const.ivin_at[3] = dc1.i(vin)[100]
let point = 1
while point < 41
  let const.vout_at[point + 3] = dc2.v(vout)[point]
  let const.ivin_at[point + 3] = dc2.i(vin)[point]
  let point = point + 1
end

* wrdata takes one scale from the plot, so the sweep gets a plot of its own
setplot new
let iload = const.loads
let vout = const.vout_at
let ivin = const.ivin_at
setscale iload
wrdata dc.dat vout ivin
.endc

.end
