# Testbenches of the regulator

The regulator is judged by three ngspice decks in `benches/`: `dc.sp` for the output voltage and quiescent current over load, `loop.sp` for the stability of the regulation loop, and `psrr.sp` for supply rejection. Each deck instantiates the cell `ldo` once as `Xdut` and holds no models or cells of its own. Sign-off adds the kit's models, `.temp`, `.param vdd=...` and, for the rows that name them, `.param iload=...` and `.param cload=...`, then includes `cells.spice`. The deck runs in a fresh run folder and writes its AC or DC vectors there with `wrdata`. The post command then reads that file from `$SIGNOFF_DIR` and prints the figures as `name = value`.

We keep the arithmetic in Python (`amesize/measure/`) rather than in `.meas` lines, so every rule below has a unit test. A post command that meets a missing or garbled data file, a missing column, a value that is not finite or a sweep with too few points prints the reason on stderr and exits with 1, and the run gives no figure.

## Stimulus

Every bench drives the cell in the same way.

| Pin | Driven by |
|---|---|
| VIN | `Vin`, DC `{vdd}` (with `ac 1` in the psrr bench) |
| VSS | ground |
| VOUT | the load, a DC current sink and in the AC benches a capacitor `{cload}` to ground |
| VSENSE | joined to VOUT by a 0 V source at the load (dc, psrr), or through the loop probe (loop) |
| VREF | `Vref`, 0.6 V to ground |
| IBIAS | `Ibias`, 1 uA from VIN into the pin |

The bias current is drawn from VIN, so it is part of the quiescent current. VREF is ideal, so the psrr bench measures the regulator's own rejection and not that of a reference.

## dc bench

The load sink steps through 44 points: 0, 1 uA, 10 uA, 100 uA, then every 0.25 mA up to 10 mA. The deck takes them from two dc sweeps of `Iload`, 0 to 100 uA in 1 uA steps and 0 to 10 mA in 0.25 mA steps, each starting from its own no-load solution. On the regulator a fresh operating point at each load sometimes settled on a false solution (VOUT above VIN, or a supply current below the load current), while a sweep that walks up in small steps did not. `signoff/ldo.toml` also sets `gminsteps=0`, for the same reason. The vectors go to `dc.dat` as `iload`, `vout` and `ivin`, where `ivin` is ngspice's `i(vin)` and `iload` is the current measured in `Vload`, a 0 V source under the sink, so a point taken from the wrong place in a sweep fails the check of the load points.

| Figure | Meaning |
|---|---|
| `vout_min_v` | lowest VOUT over the sweep, in V |
| `vout_max_v` | highest VOUT over the sweep, in V |
| `iq_max_ua` | highest quiescent current over the sweep, in uA |

ngspice counts a source's current from its + node through the source, so a VIN that supplies the regulator reads negative. The quiescent current at each point is therefore `-i(vin) - iload`, which includes the 1 uA bias. The load list is written twice, in the deck's `compose` line and as `LOADS_A` in `amesize/measure/dc.py`. The post command fails when the file does not hold exactly those points (within 1 pA), and a test checks that the two lists agree.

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

When the phase stays above -180 degrees over the whole band, `gain_margin_db` is the least -20 log10|T| over the points above the last crossing, and the post command prints a line that says so. Note that for a |T| that falls steadily past the crossing this is the first point above it, a fraction of a dB, so the figure is only meaningful when |T| rises again above the crossing. For a conditionally stable loop the first -180 degrees lies where |T| is still above 1, and the gain margin reads negative.

The post command also prints each crossing with its margin, as plain lines that sign-off does not take as figures.

## psrr bench

VIN carries 1 V of AC on top of `{vdd}`, VSENSE is joined to VOUT at the load, and the load is `{iload}` with `{cload}`. The deck sweeps from 1 Hz to 1 GHz at 100 points a decade and writes `v(vout)` and `v(vin)` to `psrr.dat`.

| Figure | Meaning |
|---|---|
| `psrr_10k_db` | 20 log10\|VOUT/VIN\| at 10 kHz, in dB |
| `psrr_1m_db` | 20 log10\|VOUT/VIN\| at 1 MHz, in dB |

A regulator that rejects the supply reads negative. Both figures are interpolated in log frequency between the two nearest points.

## How the benches were checked

The decks were run with ngspice-45 on linear stand-ins for `ldo` in `tests/cases/benches/`, each with the six ports of the real cell, and held against values worked by hand. Every sweep must have at least 50 points a decade, and both data files and margins were also checked on analytic arrays. The tests run with `.venv/bin/pytest -q tests/test_measure*.py`, and those that run ngspice are marked `slow`.

| Case | Worked by hand | Bench |
|---|---|---|
| dc, 2 x VREF behind 1 ohm, output current mirrored into VIN by 1.001 | 1.18999 V to 1.19999 V, 30.93 uA at 10 mA | equal within 0.1 uV and 0.1 nA |
| dc, behind -1 ohm, mirror 0.999 (highest values at the other end) | 1.20001 V to 1.21001 V, 20.99 uA at no load | equal within 0.1 uV and 0.1 nA |
| psrr, 10k over 100 ohm and 1 nF, no load capacitor | -40.09 dB at 10 kHz, -41.51 dB at 1 MHz | within 0.01 dB |
| loop, two stages, 10k at VOUT, 20k into a 10k leg at VSENSE, no load capacitor | 65.94 degrees at 3.73 MHz | within 0.01 degrees |
| loop, the same with 5 pF | 43.21 degrees at 2.87 MHz, gain margin 22.23 dB | within 0.01 degrees and 0.01 dB |

On the loop stand-in, T from the bench equals the hand-worked return ratio within 1e-5 wherever |T| is above 1e-3. Two faults were tried there and both were caught. Feeding the two runs to the formula in the wrong order gives a T that starts on the negative real axis, and the margins are refused. Moving `Iprobe` from VSENSE to VOUT gives -54 dB at DC and a crossing at 3.4 MHz. The formula itself is derived in `tests/test_measure_loop.py` with sympy on a general two-port at the break, and on the unilateral case it reduces to the return ratio of the controlled source by Bode's definition.

The analytic cases cover a two-pole loop with 135 - atan(1000) = 45.06 degrees, the three-pole loop 1e4/((1+s/2π·100)(1+s/2π·300k)(1+s/2π·400k)), which crosses at 411 kHz with -9.65 degrees, a conditionally stable loop with three crossings given in rising and in falling frequency order, and margins 0.1 degree either side of 45.
