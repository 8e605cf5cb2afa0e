# Testbenches of the regulator

The regulator is judged by eight ngspice decks in `benches/`: `dc.sp` for the output voltage and quiescent current over load, `loop.sp` for the stability of the regulation loop, `psrr.sp` for supply rejection, `tran.sp` for the output's deviation during a load step, `dropout.sp` for the lowest supply at which the output holds, and `startup.sp`, `line_step.sp` and `dropout_exit.sp` for the output long after a start-up, a step of VIN and a return from dropout. Each deck instantiates the cell `ldo` once as `Xdut` and holds no models or cells of its own. Sign-off adds the kit's models, `.temp`, `.param vdd=...` and, for the rows that name them, `.param iload=...` and `.param cload=...`, then includes `cells.spice`. The deck runs in a fresh run folder and writes its vectors there with `wrdata`. The post command then reads that file from `$SIGNOFF_DIR` and prints the figures as `name = value`.

We keep the arithmetic in Python (`amesize/measure/`) rather than in `.meas` lines, so every rule below has a unit test. A post command that meets a missing or garbled data file, a missing column, a value that is not finite or a sweep with too few points prints the reason on stderr and exits with 1, and the run gives no figure.

## Stimulus

Every bench drives the cell in the same way.

| Pin | Driven by |
|---|---|
| VIN | `Vin`, DC `{vdd}` (with `ac 1` in the psrr bench, swept from 1.8 V down in the dropout bench, and a ramp or step in the startup, line_step and dropout_exit benches) |
| VSS | ground |
| VOUT | the load, a current sink (DC, or a ramp in the tran bench; a resistor in the startup bench) and in the loop, psrr, tran and the three benches of the last section a capacitor `{cload}` to ground |
| VSENSE | joined to VOUT by a 0 V source at the load, or through the probe in the loop bench |
| VREF | `Vref`, 0.6 V to ground |
| IBIAS | `Ibias`, 1 uA from VIN into the pin |

The bias current is drawn from VIN, so it is part of the quiescent current. VREF is ideal, so the psrr bench measures the regulator's own rejection and not that of a reference.

## dc bench

The load sink steps through 44 points: 0, 1 uA, 10 uA, 100 uA, then every 0.25 mA up to 10 mA. The deck takes them from two dc sweeps of `Iload`, 0 to 100 uA in 1 uA steps and 0 to 10 mA in 50 uA steps, each starting from its own no-load solution, and picks every fifth point of the second. On the regulator a fresh operating point at each load sometimes settled on a false solution (VOUT above VIN, or a supply current below the load current), while a sweep that walks up in small steps did not. In one step of 0.25 mA from no load Newton failed at some corners, and ngspice then solved the point from a fresh start, so the second sweep steps by 50 uA. The walk-up works only with the warm start described below. `signoff/ldo.toml` also sets `gminsteps=0`, for the same reason. The vectors go to `dc.dat` as `iload`, `vout` and `ivin`, where `ivin` is ngspice's `i(vin)` and `iload` is the current measured in `Vload`, a 0 V source under the sink, so a point taken from the wrong place in a sweep fails the check of the load points.

| Figure | Meaning |
|---|---|
| `vout_min_v` | lowest VOUT over the sweep, in V |
| `vout_max_v` | highest VOUT over the sweep, in V |
| `iq_max_ua` | highest quiescent current over the sweep, in uA |

ngspice counts a source's current from its + node through the source, so a VIN that supplies the regulator reads negative. The quiescent current at each point is therefore `-i(vin) - iload`, which includes the 1 uA bias. The load list is written twice, in the deck's `compose` line and as `LOADS_A` in `amesize/measure/dc.py`. The post command fails when the file does not hold exactly those points (within 1 pA), and a test checks that the two lists agree. It also fails when the supply current at any point is at or under the load current, which breaks Kirchhoff's current law and so is a false operating point.

## loop bench

The loop is probed at the join of VOUT and VSENSE by double injection, after M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001. A 0 V source `Vprobe` is placed in series from VSENSE (+) to VOUT (-), and a current source `Iprobe` injects into VSENSE. The deck runs the AC sweep (1 Hz to 1 GHz, 100 points a decade) twice, first with 1 V on `Vprobe` and then, after `alter`, with 1 A on `Iprobe`. The load sink `{iload}` and the capacitor `{cload}` sit at VOUT. Because the probe is a short at every frequency, placing them on either side of it gives the same return ratio.

With A and B the `i(vprobe)` and `v(vsense)` of the voltage run, and C and D the same two of the current run, the return ratio is

    S = 2 (A D - B C) + B + C
    T = S / (1 - S)

T is Bode's return ratio, positive real at DC for negative feedback, so a closed-loop gain is its forward gain over 1 + T. For a general linear two-port at the break, with y11 at VOUT, y22 at VSENSE and transfer terms y12 and y21, this gives T = (y12 + y21)/(y11 + y22). Forward and reverse transmission count alike, and 1 + T vanishes exactly where the closed network has its natural frequencies. A probe with only the voltage source would read the ratio of the two sides' voltages instead, which depends on how VOUT and VSENSE load each other. On our stand-in cell (below) it reads 333.7 at DC where the return ratio is 250.

| Figure | Meaning |
|---|---|
| `pm_deg` | least phase margin over every crossing of \|T\| = 1, in degrees |
| `ugf_hz` | the highest-frequency crossing of \|T\| = 1, in Hz |
| `gain_margin_db` | -20 log10\|T\| where the phase first reaches -180 degrees |
| `dc_gain_db` | 20 log10\|T\| at 1 Hz |

The phase is unwrapped from 1 Hz, where it must lie within 90 degrees of 0, and falls from there. A loop that starts on the negative real axis is either positive feedback or a reversed probe, and the post command fails on it. Each crossing is interpolated linearly in log frequency, for log|T| and for the phase alike. The margin at a crossing is 180 + phase, and a conditionally stable loop is judged by its worst crossing. A crossing where |T| rises through 1 with its phase leading (above 0 degrees) is measured to +180 degrees instead, so the margin is 180 - |phase| in general. A crossing where |T| falls through 1 with its phase leading fails the run: for a loop gain that is large at DC this only happens when the loop opened at the probe has a right-half-plane pole, which is what a loop closed outside the join (a capacitor from the pass gate back to VSENSE) gives, and the margin read there means nothing. On such a regulator the probe read 78 degrees while a transient run oscillated. When |T| never crosses 1 in the band the run fails and prints no margin.

When the phase stays above -180 degrees over the whole band, there is no gain margin to read, and the post command leaves `gain_margin_db` out and prints a line that says so. It still exits with 0, because no row reads the gain margin and the `pm_deg` of the same run must stand. On the regulator's schematic this happens at 128 of the 256 loop points (`reports/ldo_schematic.md`). In the same way `dc_gain_db` is left out, with a line that says so, when the sweep does not reach 1 Hz. For a conditionally stable loop the first -180 degrees lies where |T| is still above 1, and the gain margin reads negative.

The post command also prints each crossing with its margin. These lines and the notes above never start with a name and `=`, so sign-off does not take them as figures.

## psrr bench

VIN carries 1 V of AC on top of `{vdd}`, VSENSE is joined to VOUT at the load, and the load is `{iload}` with `{cload}`. The deck sweeps from 1 Hz to 1 GHz at 100 points a decade and writes `v(vout)` and `v(vin)` to `psrr.dat`.

| Figure | Meaning |
|---|---|
| `psrr_10k_db` | 20 log10\|VOUT/VIN\| at 10 kHz, in dB |
| `psrr_1m_db` | 20 log10\|VOUT/VIN\| at 1 MHz, in dB |

A regulator that rejects the supply reads negative. Both figures are interpolated in log frequency between the two nearest points.

## tran bench

The load sink follows a piecewise-linear current: 0 until 5 us, a ramp to 10 mA from 5 to 6 us, 10 mA until 30 us, a ramp back to 0 from 30 to 31 us, and 0 until the run ends at 55 us. The load capacitor is `{cload}`. The run starts from the no-load operating point, and its time step is limited to 2 ns, because the output reaches its lowest point about 100 ns into the rising ramp and its highest about 100 ns after the falling ramp ends, on the schematic with the slew-rate enhancement (`reports/ldo_schematic.md` gives the times). The deck writes `time`, `vout` and `iload` (the current in `Vload`, a 0 V source under the sink) to `tran.dat`.

| Figure | Meaning |
|---|---|
| `undershoot_mv` | settled no-load output less the lowest VOUT from the start of the rising ramp (5 us) to the start of the falling one (30 us), in mV |
| `overshoot_mv` | highest VOUT from the start of the falling ramp (30 us) to the end of the run, less the settled full-load output, in mV |
| `settle_rise_us` | time from the start of the rising ramp to the last point more than 2 mV from the settled full-load output, in us |
| `settle_fall_us` | the same from the start of the falling ramp, against the output at the end of the run |

Each window opens at the start of its ramp. In an underdamped loop the output peaks inside the ramp and is already recovering when the ramp ends, so a window opened at the ramp's end reads a smaller figure (see R13 in `design_review.rst`). The settled outputs are the mean VOUT over the 2 us before each ramp and over the last 2 us of the run. In each of those three windows VOUT must span no more than 1 mV, or the run fails and prints no figure. The post command also fails when the file ends anywhere but 55 us, when a step inside the windows is longer than 2 ns, and when the load current differs from the schedule by more than 1 uA at any point.

The schedule was set from a longer run (hold and tail of 99 us) of the regulator's schematic at every corner, VIN 1.4 and 1.8 V and 0 and 50 pF. The slowest settling to within 2 mV took 10.6 us after the rising ramp (ss_hot) and 13.9 us after the falling one (ss_cold, VIN 1.4 V, 0 pF). The 24 us after each ramp leave room for that and for the 2 us window. In the sign-off run with this schedule the slowest were 10.4 us and 12.7 us. The schedule is written twice, in the deck and as constants in `amesize/measure/tran.py`, and a test checks that the two agree.

## dropout bench

The load is 10 mA, and `Vin` is swept from 1.8 V down to 1.0 V in 1 mV steps, whatever `{vdd}` is. The deck writes `vin`, `vout` and `iload` to `dropout.dat`.

| Figure | Meaning |
|---|---|
| `dropout_mv` | VIN less VOUT at the lowest VIN where VOUT is within 1% of its value at VIN 1.8 V, in mV |
| `vout_ref_v` | VOUT at VIN 1.8 V |
| `vin_dropout_v` | the VIN at which VOUT leaves the 1% band |

Walking down from 1.8 V, the first point outside the band ends it, even if the output comes back further down. The band edge lies between that point and the one before it, and is interpolated linearly between them. A point exactly on the edge counts as inside. The post command fails when the sweep has no point at 1.8 V, when it never leaves the band, when a step is larger than 1 mV, and when the load current is more than 1 uA off 10 mA.

Note that the band edge is 1% below the output at 1.8 V and 10 mA, which lies 17 to 27 mV under 1.2 V, so at ff_hot the dropout is read at 1.1616 V, under the 1.164 V of the output rows. The sweep starts each point from the one before through the warm start described below. VOUT moves by 0.1 to 0.7 mV from point to point within regulation, which is ngspice's default `reltol` of 1e-3. A scratch run at `reltol=1e-5` cut that to a few microvolts and moved the dropout by 0.01 mV or less.

## startup, line_step and dropout_exit benches

These three benches run the regulator through an event that the operating-point benches never see, wait 500 us, and judge the output over the last 50 us of the run against the output rows' 1.164 V and 1.236 V. They stand for the rows `startup_*`, `line_step_*` and `dropout_exit_*` of `signoff/ldo.toml`.

| Bench | Event | Load | Run ends |
|---|---|---|---|
| startup | VIN from 0 V to `{vdd}` in 10 us, every node starting at 0 V (`uic`) | a resistor that draws `{iload}` at 1.2 V | 510 us |
| line_step | VIN from `{vdd}` to the other end of 1.4 to 1.8 V from 5 to 6 us, and back from 30 to 31 us, from the operating point | current sink `{iload}` | 531 us |
| dropout_exit | VIN from 1.15 V to `{vdd}` from 5 to 15 us, from the operating point at 1.15 V | current sink `{iload}` | 515 us |

The start-up's load is a resistor because a current sink would pull VOUT below VSS before the regulator has started. Each deck writes `time` and `vout` for its last 60 us only, and `amesize.measure.settle` takes the bench's name as its first argument.

| Figure | Meaning |
|---|---|
| `vout_low_v` | lowest VOUT over the last 50 us of the run, in V |
| `vout_high_v` | highest VOUT over the same window, in V |

The time step is limited to 20 ns. Before its mend the regulator locked into a 2.5 MHz oscillation after a start-up (see R38 in `design_review.rst`). On the cell of commit a542c1d, a start-up at tt and VIN 1.8 V with no load and 0 pF, run to 510 us in plain ngspice, settled at 1.2 V with a 200 ns limit, while runs with 10 ns and 50 ns limits oscillated, because the coarse steps damped the event itself. The post command fails when the run ends anywhere but the bench's end, when the data start after the window opens, when a step in the window or into it is longer than 20 ns, and when the deck's schedule gives less than 500 us after the event. `tests/test_measure_settle.py` holds each deck's `tran` line and supply ramp to the constants of `amesize/measure/settle.py`.

## Warm start of the dc and dropout sweeps

The kit's models need ngspice's HSPICE compatibility mode (`set ngbehavior=hsa` in `.spiceinit`), which sign-off and `amesize.devices.ngspice` both set. In that mode ngspice solves each point of a dc sweep from a fresh operating point instead of from the point before, and the regulator reaches its operating point from a fresh start only by source stepping. Before commit 57bee2f every point of the dc and dropout sweeps under sign-off was solved that way, so the walk-up from no load protected no point. Timed on one core at commit 1f139f4 (tt, no mismatch, VIN 1.4 V for the dc bench, each deck staged by `amesize.verify.sweep_start.run_point`), the decks without the instance took 16.0 s (dc, with its 50 uA steps) and 29.2 s (dropout), and with it 0.46 s each.

Each of the two benches holds one event-driven instance on a node of its own, `Awarm warm_start warm_start` with `.model warm_start d_pulldown`, a digital pull-down with no analog terminal. With an event-driven instance in the circuit ngspice takes its mixed-signal dc sweep, which starts each point from the one before in either mode. The instance touches no analog node. `tests/test_sweep_start.py` holds the cause on a 1 kohm resistor and a diode swept from 0 to 5 V in 10 mV steps (`tests/cases/sweep_start/diode_sweep.sp`): with ngspice-45 the sweep takes 1057 Newton iterations without the mode, 3454 with it and 1057 with it and the instance. The test fails if the warm sweep takes other than the count without the mode, or if the fresh one takes no more than twice that.

A warm run source-steps at most once a sweep, at its first point. The post commands of both benches read `run.log`, which sign-off keeps in the run folder with what ngspice printed, and fail on a note more than the deck has sweeps (`SWEEPS` in `amesize/measure/dc.py` and `dropout.py`), on a log that does not show each sweep ended, and on a missing log. A later ngspice that leaves the mixed-signal path so fails every sign-off run of these benches at once. The comparison below holds every warm run to the same check (logs in `tests/fixtures/sweep_start/`).

`python -m amesize.verify.sweep_start --report reports/sweep_start.md` runs both benches on `cells/ldo.spice` at tt, ss_cold, ff_hot and ff_hot_rhigh, VIN 1.4 and 1.8 V (the dropout bench sweeps VIN itself) and mismatch seeds 1 to 3, each deck staged as sign-off stages it, once as committed (warm) and once without the instance (fresh). Every printed figure of the two routes must agree within 10 uV and 30 nA. Where they differ by more, the fresh deck with gmin stepping on decides which route is on the curve; the point is named in the report and in `tests/test_sweep_start.py`, which runs the committed benches at every point against the fresh figures kept in `tests/cases/sweep_start/figures.json`. `reports/sweep_start.md` gives the figures and the run that made them.

`gminsteps=0` stays in `signoff/ldo.toml`. Gmin stepping was run here only at the point where the two routes differ, so nothing yet shows that it no longer lands on false operating points at every corner.

## How the benches were checked

The decks were run with ngspice-45 on linear stand-ins for `ldo` in `tests/cases/benches/`, each with the six ports of the real cell, and held against each stand-in's closed-form values. Every sweep must have at least 50 points a decade, and both data files and margins were also checked on analytic arrays. The tests run with `.venv/bin/pytest -q tests/test_measure*.py`, and those that run ngspice are marked `slow`.

| Case | Closed form | Bench |
|---|---|---|
| dc, 2 x VREF behind 1 ohm, output current mirrored into VIN by 1.001 | 1.18999 V to 1.19999 V, 30.93 uA at 10 mA | equal within 0.1 uV and 0.1 nA |
| dc, behind -1 ohm, mirror 0.999 (highest values at the other end) | 1.20001 V to 1.21001 V, 20.99 uA at no load | equal within 0.1 uV and 0.1 nA |
| psrr, 10k over 100 ohm and 1 nF, no load capacitor | -40.09 dB at 10 kHz, -41.51 dB at 1 MHz | within 0.01 dB |
| loop, two stages, 10k at VOUT, 20k into a 10k leg at VSENSE, no load capacitor | 65.94 degrees at 3.73 MHz | within 0.01 degrees |
| loop, the same with 5 pF | 43.21 degrees at 2.87 MHz, gain margin 22.23 dB | within 0.01 degrees and 0.01 dB |
| tran, 1.2 V behind (1 ohm + 17 uH) in parallel with 833 ohm, 50 pF (R13) | 222.88 mV, 97.96 ns into the ramp, from the closed-form ramp response; 179.58 mV at the ramp's end | 222.90 mV at 98.77 ns, and the same on the falling edge |
| tran, 10 nF behind 10 ohm on the rising edge, handed over during the hold to a source behind 5 ohm for the falling one, and the other order | 100 mV and 50 mV, settling 1.161 and 1.011 us | within 0.1 uV, settling within one step |
| dropout, output min(1.2 V, VIN - 15.05 ohm x 10 mA) at VIN 1.4 and 1.8 V | 150.5 mV at VIN 1.3385 V | within 1 uV |
| startup, line_step and dropout_exit, 1.21 V with 30 mV of 100 kHz on it | 1.18 V and 1.24 V | within 10 uV |

On the loop stand-in, T from the bench equals the return ratio in closed form within 1e-5 wherever |T| is above 1e-3. Two faults were tried there and both were caught. Feeding the two runs to the formula in the wrong order gives a T that starts on the negative real axis, and the margins are refused. Moving `Iprobe` from VSENSE to VOUT gives -54 dB at DC and a crossing at 3.4 MHz. The formula itself is derived in `tests/test_measure_loop.py` with sympy on a general two-port at the break, and on the unilateral case it reduces to the return ratio of the controlled source by Bode's definition.

The analytic cases cover a two-pole loop with 135 - atan(1000) = 45.06 degrees, the three-pole loop 1e4/((1+s/2π·100)(1+s/2π·300k)(1+s/2π·400k)), which crosses at 411 kHz with -9.65 degrees, a conditionally stable loop with three crossings given in rising and in falling frequency order, and margins 0.1 degree either side of 45.

## Run times

CI must end within 60 minutes on a two-core machine. The steps' times below are from `taskset -c 0,1 bash .ci/run` with an empty HOME on a machine of the project's kind, on fresh clones of commit ef6c440 and of commit fc3279a, which adds the startup, line_step and dropout_exit benches (80 runs). Both runs ended on SIGNOFF OPEN.

| Step | ef6c440 | fc3279a |
|---|---|---|
| install | 31 s | 42 s |
| tests | 210 s | 339 s |
| characterise-and-fit | 623 s | 1019 s |
| derive | 33 s | 40 s |
| netlist-and-layout | 8 s | 13 s |
| signoff | 350 s | 792 s |
| wiring | 21 s | 29 s |
| total | 1276 s (21 min 16 s) | 2274 s (37 min 54 s) |

Between the two commits, characterisation, the fit and the derivation did not change, and the tests gained `tests/test_measure_settle.py` (under 3 s on one core) and one case of about 11 s, yet those steps took about 1.6 times as long at fc3279a. We have not found why. Sign-off took 792 s, against 320 s in the same command on a fresh clone of c3653f5, before the new benches.

At commit ebf7e07 the same command took 50 min 36 s and 56 min 18 s in two runs, with tests at 385 to 437 s, characterise-and-fit at 900 to 914 s and sign-off at 1641 to 1934 s. Sign-off came down with the warm start above, and characterise-and-fit because characterisation reads the kit's models written out and the fit takes the current and its gm points in one array. Most of characterise-and-fit is the two refits, each about 1.75 s of one core a set. With the lengths of 4, 8 and 10 um added to the grid, the fit holds 704 sets. On a copy of commit 1f139f4 with those lengths added to `LENGTHS_UM` in `amesize/devices/characterise.py`, pinned to two cores, characterisation took 47 s and one refit 624 s, before the one-array change. We estimate the step at about 1000 s with both refits from those figures and the one-array change's three quarters.
