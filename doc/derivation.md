# Derivation

`amesize derive` writes the node equations of the regulator's small-signal model in sympy and solves them for the loop gain at the VOUT to VSENSE join, the closed-loop poles, the supply transfer VOUT/VIN and the dissertation's A(s). The network follows Figures 3.2 and 3.6 of *A Capacitor-Free Low Dropout Regulator for Low Power System-on-Chip Applications* (section 3.2), with our own connections: the divider, Ca and Ccc hang on VSENSE, Cm and the minimum-load sink on VOUT, and VIN is a source wherever a device returns to it. The expressions are cached in `build/derive/network.json` and derived again only when `amesize/derive/network.py` changes, because solving them takes several times as long as loading the cache.

## The network

| Node | What sits on it |
|---|---|
| VSENSE | divider top, Ca, Ccc, the probe's + side and its injected current |
| VOUT | pass device drain (gmP from VIN to the gate, gds to VIN), CgdP and Cm to the gate, Cout and the sink's conductance to ground, the probe's - side |
| FB | divider tap, the first stage's input |
| 1 | first stage output: gm1 from FB, R1 and C1, and the active-feedback current |
| X | the source of the common-gate Gma, Ca's other plate |
| G | pass gate: gm2 from node 1, R2 and C2, CgsP to VIN, the dynamic-biasing current gmf |
| CC | Ccc's other plate, Rcc to ground, the gate of Gmf |

R1 and R2 each return a share of their conductance to VIN (`vin_share1`, `vin_share2`), so that the supply side of each stage is seen by VOUT/VIN. The pass device's source and body are both at VIN, so its body effect carries no signal.

The signs follow the dissertation's equations rather than a drawn schematic, because Figure 3.2 is missing from the text. The first and second stages are taken as non-inverting and the pass device as inverting, so that Ca (through Gma) and Cm each span an inverting gain, which the dissertation's b1 and C2' need. The active feedback's current into node 1 is sCa/(1 + sCa/gma) (vs - a vg), with a the share of the pass gate voltage on Gma's gate (`adaptive`). With a = 0 this is equation 3.4 and Figure 3.6, and with a = 1 it is equation 3.3, so the report can show what the adaptive term does instead of assuming it away. The slew-rate enhancement is left out, as in the dissertation, because it is off in steady state.

## Transfer functions

| Function | How it is taken | Used for |
|---|---|---|
| Return ratio T(s) | Tian's double injection at the join, with the same formula as the loop bench (`amesize.measure.loop.return_ratio`): a voltage run and a current run, VIN quiet | phase margin and unity-gain frequency |
| Closed-loop poles | roots of the network's determinant with the join closed | damping of every pole pair |
| VOUT/VIN | AC on VIN, join closed | PSRR |
| A(s) | first stage driven from outside, join closed, so Ca, Cm and Ccc stay closed | the dissertation's comparison, for the report only |

The determinants are taken by Cramer's rule over a polynomial ring, with every resistance entered as a conductance. The numerator of Tian's total turns out to be divisible by the closed-loop determinant D, so T = q/(D - q) with q that quotient, and D - q is the determinant of the network opened at the join. The phase margin of both T and the dissertation's loop (A(s) times the divider ratio) is read by the loop bench's own function, `amesize.measure.loop.margins`: the phase is unwrapped from the lowest frequency, the margin is the least over all unity-gain crossings, the unity-gain frequency is the last crossing, and a loop with no crossing raises an error.

With the join closed and VIN quiet, gds of the pass device, the sink and the divider load VOUT only through their sum, so A(s)'s denominator is also kept in that lumped form with Rout of equation 3.64. This is how `reports/derivation.md` writes the exact b1 and names the largest terms of each coefficient next to equations 3.10 to 3.14.

## Large-signal relations

`amesize/derive/large_signal.py` holds equations 3.43 to 3.62 and 3.65 to 3.69 as printed, each with the assumption it rests on, and checks the dimension of both sides of each. Many are not dimensionally sound as printed. For example, 3.45 gives gm5·gm6·ΔVout for a voltage, 3.46 moves ΔVout under the root, and 3.59 has gmP twice. `reports/derivation.md` lists every equation with the dimensions of its two sides. The tool keeps only sound working forms: the push and pull currents of 3.43 and 3.44, the rest current k1·b·IREF, the first form of the response time in 3.58, and k1·b from 3.66. The peak-deviation estimate of 3.60 raises an error at Cout of 0, because with no load capacitor it has no meaning (design review R4). k1 from 3.67, and k2 with (W/L)25 from 3.68 and 3.69, are solved as printed for the report only.

## Checks

| Check | What it shows | Test |
|---|---|---|
| Second simulation | The same network written by hand, independently of the sympy code, as an ngspice netlist of controlled sources, resistors and capacitors (`tests/cases/derive/network.sp`), with the probe at the join, AC on VIN, and a run that drives the first stage's input. From 1 Hz to 1 GHz at 50 points a decade it must match T, VOUT/VIN and A(s) within 0.1 dB and 1 degree, at a = 0 and a = 1 | `tests/test_derive_network.py` |
| Planted faults | gmP with its sign swapped, and Ca halved, in the netlist only. Each must break the agreement of T and of VOUT/VIN | `tests/faults/derive_pass_gm_sign.patch`, `tests/faults/derive_half_active_feedback_cap.patch` |
| DC loop gain | T at DC equals β·gm1R1·gm2R2·gmP·Rout within 0.1%, and A(s) at DC equals equation 3.6 | `tests/test_derive_network.py` |
| Gate pole | With Ca, Ccc and Gmf removed, and no C1, C2 or CgdP, the pole at the pass gate is 1/(R2 (CgsP + Cm (1 + gmP Rout))) within 5% | `tests/cases/derive/plain_miller.toml` |
| Supply return | Moving R2's return from VIN to ground leaves A(s) unchanged and moves VOUT/VIN at 10 kHz by more than 3 dB (design review R7) | `tests/test_derive_network.py` |
| Phase margin | The three-pole loop of design review R6 reads -9.6 degrees at 411 kHz from a sympy expression, with the frequencies in either order, and a loop that never crosses 0 dB raises an error | `tests/test_derive_report.py`, and the loop bench's own cases in `tests/test_measure_loop.py` |
| Bad input | A point with a missing or unknown parameter, a negative or zero resistance, a negative capacitance, NaN, infinity, text or a share outside 0 to 1 fails | `tests/test_derive_network.py` |

The second simulation runs on the light-load case (`tests/cases/derive/light_load.toml`). With gmP's sign swapped T turns by 180 degrees, and with Ca halved both T and VOUT/VIN leave the tolerance. The closed-loop poles are not simulated on their own, but they are the poles of VOUT/VIN, which the netlist matches.

What is not checked yet: the prediction of the real regulator's loop from its operating points against the loop bench (`unbuilt:loop_prediction` on the pending list). The two-stage amplifier is drawn (`cells/ldo.spice`, `doc/ldo.md`), but its devices are not yet mapped onto this network.

## The report

`make derive` writes `reports/derivation.md` at the three worked points of `designs/derive_points.toml` (heavy, medium and light load). The pass device's gm, gds and capacitances come from ngspice operating points of the record's pass array at tt and VIN 1.6 V. The amplifier's values in that file are first values from the current budget and not a sizing, so the report's margins and damping describe those values only. `make derive-check` writes the report again under `build/derive/` and holds every figure to the committed one, within 0.2% or one unit of the last printed digit, after the line that names the run.
