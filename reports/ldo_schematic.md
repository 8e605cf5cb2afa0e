# Regulator rows on the schematic

The table of rows, the two paragraphs under it, "Points asked for by the design review" and "Dropout" were made by `signoff run signoff/ldo.toml -j 2` at commit 1af43b8 on the schematic of `ldo` (no layout yet), and typed from `build/signoff/ldo/report.json` and the loop bench's post logs of that run. Dc runs sweep the load from 0 to 10 mA, and the mismatch rows draw 20 samples with sign-off's fixed seeds. The other sections tell how the record was reached. Their tries were made with `signoff sim signoff/ldo.toml BENCH --schematic` at every corner on records that were never committed as such, on top of the commits they name, so they cannot be made again from a commit, and their figures are history. The reports that the sections name were made again at 1af43b8 and hold the current figures.

## Rows

The column "Before" gives the figure of the record before the push side's enhancement got its diode MD26 (the sign-off run at commit 650a605, whose circuit is that of c60e36c, and for the startup, line_step and dropout_exit rows the runs named in the message of commit c60e36c), so that every row that moved can be read off.

| Row | Limit | Worst figure | Where | Margin | State | Before |
|---|---|---|---|---|---|---|
| vout_min | at least 1.164 V | 1.1987 V | ff_hot, VIN 1.4 V | 34.7 mV | met | 1.1986 V |
| vout_max | at most 1.236 V | 1.2002 V | ff_hot_rhigh, VIN 1.8 V | 35.8 mV | met | 1.2002 V |
| vout_min_mismatch | at least 1.164 V | 1.1916 V | tt, VIN 1.4 V, sample 14 | 27.6 mV | met | 1.1916 V |
| vout_max_mismatch | at most 1.236 V | 1.2071 V | tt, VIN 1.4 V, sample 10 | 28.9 mV | met | 1.2071 V |
| vout_min_3sigma | at least 1.164 V | 1.1865 V | ff_hot_rhigh, VIN 1.4 V | 22.5 mV | met | 1.1865 V |
| vout_max_3sigma | at most 1.236 V | 1.2117 V | ss_cold, VIN 1.4 V | 24.3 mV | met | 1.2118 V |
| quiescent_current | at most 50 uA | 46.8 uA | ff_cold, VIN 1.8 V | 3.2 uA | met | 46.3 uA |
| quiescent_current_mismatch | at most 50 uA | 48.5 uA | tt, VIN 1.8 V, sample 5 | 1.5 uA | met | 48.0 uA |
| phase_margin_0ma | at least 45 deg | 80.0 deg | ff_cold, VIN 1.8 V, 50 pF | 35.0 deg | met | 78.8 deg |
| phase_margin_10ma | at least 45 deg | 78.2 deg | ff_hot, VIN 1.8 V, 50 pF | 33.2 deg | met | 76.9 deg |
| phase_margin_between | at least 45 deg | 76.3 deg | ff_hot, VIN 1.8 V, 100 uA, 50 pF | 31.3 deg | met | 74.3 deg |
| psrr_10khz | at most -40 dB | -41.6 dB | ss_hot, VIN 1.4 V, 10 mA, 50 pF | 1.6 dB | met | -41.6 dB |
| psrr_1mhz (stretch) | at most -20 dB | -0.23 dB | ss_hot, VIN 1.4 V, 10 mA, 50 pF | -19.8 dB | missed, gates nothing | -0.23 dB |
| load_step_undershoot | at most 200 mV | 295.9 mV | ff_hot, VIN 1.4 V, 50 pF | -95.9 mV | missed, 27 of 32 points | 296.9 mV |
| load_step_overshoot | at most 200 mV | 194.2 mV | ss_hot, VIN 1.8 V, 0 pF | 5.8 mV | met | 190.3 mV |
| dropout_10ma | at most 200 mV | 102.0 mV | sf_hot | 98.0 mV | met | 102.0 mV |
| startup_vout_min | at least 1.164 V | 1.2000 V | ss_cold, VIN 1.4 V, 0 pF | 36.0 mV | met | 1.0736 V at ss_cold, VIN 1.8 V, 50 pF |
| startup_vout_max | at most 1.236 V | 1.2003 V | ff_hot_rhigh, VIN 1.8 V, 0 pF | 35.7 mV | met | 1.3311 V at sf_hot, VIN 1.8 V, 0 pF |
| startup_10ma_vout_min | at least 1.164 V | 1.1986 V | ff_hot_rhigh, VIN 1.4 V | 34.6 mV | met | 1.1184 V at ff_cold, VIN 1.8 V |
| startup_10ma_vout_max | at most 1.236 V | 1.1995 V | fs_cold, VIN 1.8 V | 36.5 mV | met | 1.2881 V at ff_cold, VIN 1.8 V |
| line_step_vout_min | at least 1.164 V | 1.2000 V | ss_cold, VIN 1.4 V | 36.0 mV | met | 1.0712 V at ss_cold, VIN 1.8 V |
| line_step_vout_max | at most 1.236 V | 1.2002 V | ff_hot_rhigh, VIN 1.8 V | 35.8 mV | met | 1.3166 V at ss_cold, VIN 1.8 V |
| dropout_exit_vout_min | at least 1.164 V | 1.1986 V | ff_hot_rhigh, VIN 1.4 V | 34.6 mV | met | 1.0836 V at fs_cold, VIN 1.8 V |
| dropout_exit_vout_max | at most 1.236 V | 1.1995 V | fs_cold, VIN 1.8 V | 36.5 mV | met | 1.3044 V at tt, VIN 1.8 V |

Every row but load_step_undershoot is met on the schematic. The overshoot row is met at all 32 points, and the undershoot row at 5 of them (ss_cold, VIN 1.4 and 1.8 V, 0 pF; ff_cold, VIN 1.4 and 1.8 V, 0 pF; fs_cold, VIN 1.8 V, 0 pF). Before the diode, the output oscillated at about 2.5 MHz after a start-up, a step of VIN or leaving dropout at the points the "Before" column names. With it, every run of the startup, line_step and dropout_exit benches ends within 1.5 mV of 1.2 V. What else moved: MOC went from 32 to 40 fingers to win back the overshoot that the proportional push gave up, which adds about 0.4 uA at rest to the quiescent current, and the phase margins rose by 1.2 to 2.0 deg at their worst points.

The loop bench gives a DC loop gain of 56.6 dB at the least (ff_hot, VIN 1.4 V, 10 mA, 0 pF) and 90.1 dB at the most. At 128 of its 256 points the phase reaches -180 deg, and there the least gain margin is 20.0 dB (ff_cold, VIN 1.8 V, 10 mA, 50 pF). At the other 128 the phase stays above -180 deg up to 1 GHz, and the bench prints no gain margin there. The lowest margin of each phase-margin row lies at 50 pF.

At tt, VIN 1.6 V and 10 mA the DC loop gain from the loop bench and the product of the stages' gains from the operating point's gm and gds agree within 2 dB (`tests/test_ldo_schematic.py`; every stage gives 17 dB or more, so a missing stage fails).

## The first stage's accuracy

This part was run on the record that added the tail reference MTR, on top of commit de26f82, and is history. `reports/line_regulation.md` and `reports/mismatch_groups.md` hold the current figures.

### Tail headroom

The pair's source sits at VREF plus its VSG, 1.263 V at ss_cold and VIN 1.4 V, so the tail MT has 0.14 V across it while its reference MTD had its gate-drain voltage, about 0.6 V. The mirror then lost 17% of its current at VIN 1.4 V (1.72 uA against 2.07 uA at VIN 1.8 V, ngspice operating points at ss, -40 C, 0 mA). MTR, a copy of an input device with its gate on VREF, now holds MTD's drain at TR, 1.263 V at that point, within 0.1 mV of the tail, and closes MTD's diode loop through its own drain. The tail carries 1.995 uA at VIN 1.4 V and 2.100 uA at 1.8 V, and MTR takes no current of its own beyond MTD's 1 uA.

### Line regulation

`reports/line_regulation.md` gives VOUT against VIN from 1.4 to 1.8 V at 0 and 10 mA at every corner (`python -m amesize.verify.line_regulation`, ngspice dc sweeps with reltol 1e-5). The largest change is +0.60 mV/V, at ff_hot_rhigh with no load, and every point is within our 10 mV/V target; at ss_cold it is +0.09 and +0.26 mV/V at 0 and 10 mA. On the record of commit de26f82 the same sweeps gave +0.10 and +0.39 mV/V at ss_cold: the common-gate MGC of that change had already removed most of the offset that moved with VIN, and the tail reference takes off the rest. The sweep's figure at tt and 10 mA is held against two separate operating points at VIN 1.4 and 1.8 V within 20% (`tests/test_line_regulation.py`).

### Offset by group

`reports/mismatch_groups.md` gives the sigma of VOUT with the mismatch of one matched group on at a time, at tt, VIN 1.6 V and no load, over 20 copies with one fixed seed (`python -m amesize.verify.mismatch_groups`):

| Group | Sigma at de26f82, netlist without mult= (mV) | Sigma now (mV) |
|---|---|---|
| first-stage loads (M3, M4) | 5.81 | 3.14 |
| input pair (M1, M2) | 5.68 | 2.01 |
| Gma and its bias (MGS, MGV and the rest) | 3.30 | 1.23 |
| divider (R1, R2) | 2.43 | 1.23 |
| second stage (M5 to M8) | 0.37 | 0.15 |
| every other group | under 0.04 each | under 0.04 each |
| every group on | 9.58 | 4.19 |

The groups' variances sum to 96.8% of the variance with every group on, and copy by copy the groups' deviations add up to the deviation with every group on within 0.15 mV. The input pair's 2.01 mV is held against the kit's threshold spread, 2 times the square root of 2 times 10.89 mV um over the square root of the pair device's area, 2.44 mV, within 25% over 40 copies (`tests/test_mismatch_groups.py`).

### Tries

| Try | Change | Output sigma at tt | Other rows |
|---|---|---|---|
| T1, kept | MTR holds the tail reference's drain at the tail's voltage | 9.58 mV (unchanged) | psrr_10khz -41.7 dB at its worst, now ss_hot, VIN 1.4 V, 10 mA; ss_cold, VIN 1.4 V is no longer the worst point |
| T2, kept | the netlist writes the kit's mult= beside m= | 5.77 mV | the kit's mismatch divides by the square root of mult, and without it the fingers of a device drew as one |
| T3, kept | MGS and MGV from 4 by 4 um to 8 by 8 um, then 10 by 10 um (a width the fit already holds) | 4.75 mV, then 4.19 mV with T5 | phase_margin_0ma 2 deg lower |
| T4 | the loads M3, M4 at 6 fingers, with M5 at 2 and M8 at 12 to keep the class-AB currents | 4.44 mV (with T3 at 8 by 8 um) | phase_margin_0ma 3 deg lower, so not kept |
| T5, kept | the divider in res_high_po_0p69 strings of 493 um | divider 2.43 to 1.23 mV | no change to the phase margins |
| T6 | Ca re-centred: 24, 28 and 31 um square give 51.6, 52.7 and 52.5 deg at no load against 51.4 deg at 34 um | | at 28 um the overshoot rose from 643.6 to 678.6 mV, so Ca stays at 34 um |

The output sigma is now 4.19 mV at tt, under the 5 mV of *amesize architecture*, and three sigma of the worst corner's 20 samples leaves 22.7 mV and 24.2 mV of the window. The loads M3, M4 are the largest group left. Widening them costs no-load phase margin through the capacitance at D1 and V1.

## Points asked for by the design review

From the sign-off run of the table of rows.

| Review | Point | Figure |
|---|---|---|
| R3 | ss_cold, VIN 1.4 V, 0 mA, 50 pF | VOUT 1.1994 to 1.2000 V over the dc sweep, 41.2 uA, phase margin 85.4 deg, PSRR at 10 kHz -51.5 dB |
| R7 | ss_hot, VIN 1.4 V, 10 mA, 50 pF | PSRR at 10 kHz -41.6 dB |
| R7 | ff_hot, VIN 1.8 V, 0 mA (0 and 50 pF) | PSRR at 10 kHz -63.1 dB |
| R16 | VIN 1.4 V, 10 mA, 0 and 50 pF | PSRR at 10 kHz -43.4 dB at sf_hot, -54.8 dB at ss_cold, -41.6 dB at ss_hot |
| R17 | VIN 1.8 V, 0 mA | highest VOUT 1.2002 V at ff_hot and at ff_hot_rhigh |
| R4 | tran, VIN 1.4 V, 0 pF | undershoot 193.7 mV at ss_cold and 261.7 mV at ss_hot |
| R13 | tran, every point | the lowest output comes 57 to 105 ns into the rising ramp, while the load is still 0.57 to 1.05 mA |
| R5 | dropout on the "c" and "rc" extractions at sf_hot | not run, because the regulator has no layout; on the schematic, the dropout_10ma row |

## The two-stage amplifier

This part was run on the record of commit de26f82, before the changes above. `doc/ldo.md` describes the circuit. The first stage is the PMOS pair M1, M2 on the mirror M3, M4, with its output V1 compensated to VSS by C1. The second stage is class AB: M8 pulls the pass gate from V1, and M7 pushes it from VIN, set by D1 through M5 and the mirror M6. Ca feeds VSENSE into the source X of the common-gate MGA, whose drain is D1, so the active feedback reaches both the push side and, through the mirror, V1. MGS holds a fixed 1 uA in MGA, and MGV with its own common-gate MGC puts the same current into V1.

### Pass device

The pass device is 12 rows of 30 fingers of 5 um at L 0.75 um, 1800 um in all, from `amesize size --estimate` (rules of R16 and R17 for this output stage, record's `[pass.estimate]`):

- pull side's headroom: the gate must stay at 0.35 V or more at VIN 1.4 V and 10 mA, over three times the saturation voltage of M8 near weak inversion. The lowest gate is 0.353 V at ss_cold, and the loop bench gives 61.0 dB of DC loop gain there (VIN 1.4 V, 10 mA, 0 pF).
- push side's reach: with VREF at 0 V the push side brings the gate within 2.5 mV of VIN at ff_hot_rhigh and VIN 1.8 V, where the array carries 7.49 uA at VSD 0.6 V, under the 27 uA that the minimum-load sink and the divider draw at no load (27.1 uA of pass current at tt, VIN 1.6 V and no load, 24.7 uA of it in the sink, from `scripts/ldo_op.py`).
- dropout: at sf_hot, VSD 0.16 V and a gate of 0.15 V, 1260 um would carry 10 mA; the dropout bench reads 102.1 mV at sf_hot.

`ldo_pass` passes DRC, LVS and extraction at this size in the same run, and its wiring reads 0.772 ohm (`reports/wiring_ldo_pass.md`).

### Tries

The first two-stage schematic met the phase-margin rows, but at ss_cold and VIN 1.4 V the Gma bias device MGS had lost its headroom, and psrr_10khz, vout_max_3sigma and quiescent_current_mismatch missed. Each try below changed the record as named and ran the benches at every corner.

| Try | Change | psrr_10khz | vout_max, vout_max_3sigma | quiescent_current_mismatch | phase_margin_0ma |
|---|---|---|---|---|---|
| First two-stage record | Gma bias 2 uA, MGA and its gate-bias diode MPC as drawn for one stage | -3.2 dB at ss_cold, VIN 1.4 V | 1.2549 V at ss_cold, VIN 1.4 V | | |
| 1, kept | MGA 4 by 0.5 um, 4 fingers, and the diode MPC at L 1 um, 4 fingers, lower PC, so X keeps 0.26 V under VIN at ss_cold, VIN 1.4 V | -24.5 dB at ss_cold, VIN 1.4 V | 1.2086 V, 1.2422 V | 51.5 uA, missed | 56.7 deg |
| 2, kept | try 1 with the fixed Gma bias at 1 uA (MGS and MGV at one finger) | -32.4 dB | 1.2036 V, 1.2302 V | 46.3 uA | 53.2 deg |
| 3 | try 2 with C1 at half its area, for more loop gain at 10 kHz | -33.3 dB | | | 42.0 deg, missed |
| 4, kept | try 2 with MGC, a common-gate copy of MGA between MGV and V1 | -40.3 dB | 1.2008 V, 1.2265 V | 46.2 uA | 53.2 deg |

At ss_cold and VIN 1.4 V the PSRR was flat from DC (-34.0 dB at 1 Hz and -32.4 dB at 10 kHz after try 2) with 78 dB of DC loop gain, so it came from an offset that moved with VIN, not from missing gain. AC runs with the VIN pins of groups of devices moved to a quiet copy of VIN showed where: with the PB-biased devices (MB3, MGS, MGV, MPB, MBS, MFP, MX) on the quiet copy the PSRR at 1 Hz fell to -53.2 dB, with the tail (MT, MTD) alone -38.1 dB. MGS had its drain at X, 0.26 V under VIN, and MGV at V1, 0.85 V under it, so their currents followed VIN at different rates and the difference reached the input pair as an offset. MGC holds MGV's drain at the same voltage as MGS's, and the two now follow VIN alike. The same change took the output sigma down, so the 3-sigma rows are met too.

### Active-feedback capacitor

With the 1 uA Gma bias, the worst no-load phase margin against Ca's area (loop bench, every corner, the rest of the record as kept):

| Ca | 5 by 5 um | 24 by 24 um | 34 by 34 um (record) | 44.7 by 44.7 um | 55 by 55 um |
|---|---|---|---|---|---|
| phase_margin_0ma | 42.3 deg | 51.7 deg | 53.2 deg | 45.1 deg | 36.7 deg |

Without Ca the no-load margin misses, so the active feedback carries part of it, and 34 by 34 um is the best of these areas. Halved, Ca gives 51.7 deg at the worst corner (`reports/half_active_feedback_cap.md`, every corner and load capacitance), so the half-Ca fault is not caught and stays on `signoff/pending`. On the record of this change (Gma bias devices at 10 by 10 um, Ca at 34 by 34 um) halving Ca lowers the no-load margin by up to 6.4 deg at ff_hot and ff_hot_rhigh but raises it by 0.1 to 1.8 deg at ff_cold and fs_cold, and the worst corner moves from 51.4 to 51.6 deg (`reports/half_active_feedback_cap.md`). Cut to 5 by 5 um, Ca leaves 42.8 deg there. With the 2 uA Gma bias of try 1 the margin rose from 39.0 deg at 5 by 5 um to 55.9 deg at 34 by 34 um, with 50.1 deg at 24 by 24 um: the fault was not caught there either.

### Load-adaptive Gma bias

The dissertation makes Gma's bias follow the load through a replica of the pass gate. Four tries with a pass-gate replica, none kept:

| Try | Change | Result |
|---|---|---|
| A1 | replica into X, a second replica into V1 to balance the first stage | the loop's sign turned at every point of the loop bench |
| A2 | replica into X, and a mirror of MA1 that takes the same current out of D1 | latched at tt and 10 mA: VOUT 1.547 V, pass gate at 0 V, 17 uA in the mirror against 11 uA in the replica |
| A3 | after try 4: a replica of 1 by 2 um (2.1 uA at tt and 10 mA) into X and a second one into XV, so that D1 and V1 take the same extra current | phase_margin_10ma 97.3 deg (from 74.8), least DC loop gain 46.0 dB (from 55.5), psrr_10khz -25.1 dB at ff_hot_rhigh, VIN 1.4 V, 10 mA (14 of 64 points out), vout_min_3sigma 1.1499 V at sf_hot, VIN 1.4 V |
| A4 | try A3 with replicas of 2 by 8 um (0.89 uA at tt and 10 mA) | phase_margin_10ma 88.5 deg, least DC loop gain 50.8 dB, psrr_10khz -28.8 dB at ff_hot_rhigh, VIN 1.4 V, 10 mA (12 of 64 points out), output rows met |

Any adaptive current that enters through Gma ends in D1 or V1. Taken back out at D1 or V1 by a second path, it forms a local loop from the pass gate through the replica and back, whose sign depends on the match of two small devices (A1, A2). Put into both sides alike (A3, A4), it leaves the offset to the match of the two replicas, and the class-AB current at 10 mA grows with it (from 5.5 to 10.2 uA in M7 at tt in A3). The share that enters D1 also reaches the push device through M5 and M6, so the replica closes a local loop from the pass gate back to it, and the extra current in M4 loads V1: both take loop gain, and PSRR at VIN 1.4 V and 10 mA misses at ff_hot_rhigh with either replica size. The fixed 1 uA meets phase_margin_10ma with 29.8 deg to spare, so the record keeps it, and `miss:load_adaptive_gma` stands on `signoff/pending`.

## Load step

### What was built

The enhancement acts on both sides (`doc/ldo.md`). Each side has a sensor whose gate is coupled to VSENSE by a MIM capacitor (CX for the pull side, CXN for the push side) and held by a 2000 um `res_xhigh_po` string (about 11.5 Mohm) at the gate of a bias diode four times the sensor's size. The sensor so rests under half of its bias current (0.42 of it on the pull side and 0.38 on the push side at tt, rather than the quarter of the W/L ratio, because its drain sees more voltage than the diode's), against a sink (pull side, M24) or a source (push side, MSP) of the full bias current, and takes over from it once VOUT has moved by a few tens of millivolts: that is the dead zone. On the pull side the sensor's current beyond the sink runs into a small diode MD25 and is mirrored by M25, 38 times its W/L, onto the pass gate through M25L, a current limit with its gate on IBIAS. On the push side the sensor's current beyond the source runs out of a small PMOS diode MD26 on SP and is mirrored by M26, 76 times its W/L, onto the pass gate through M26L, a current limit with its gate on PB. The overshoot sink MOC, 40 fingers of 4 by 1 um, has its gate on the push sensor's coupled node SXN and takes the excess current off VOUT while the pass device turns off. CSN (40 by 40 um) couples VSENSE onto NS, the gate of the minimum-load sink MS, so that the sink eases during an undershoot and grows during an overshoot. At rest, every branch of the enhancement together draws 1.9 to 3.6 uA over the corners, most of it in MOC (below).

### Estimate beside the simulated figures

`reports/step_estimate.md` (commit 02ce67d, before drawing) held an idealised driver against the bench's load at two points at 0 pF (ff_hot, VIN 1.4 V and ss_cold, VIN 1.8 V). Its best grid point, 20 uA of enhancement beyond 80 mV with a 25 uA minimum load and Cm of 8 pF, against the record:

| Point | Estimate: undershoot, overshoot (mV) | Schematic: undershoot, overshoot (mV) | Schematic: peak enhancement, pull and push (uA) |
|---|---|---|---|
| ff_hot, VIN 1.4 V, 0 pF | 198.4, 190.3 | 257.9, 172.1 | 14.2, 22.7 |
| ss_cold, VIN 1.8 V, 0 pF | 152.1, 211.8 | 189.2, 135.2 | 9.7, 36.0 |

The undershoot lies above the estimate: the pull side peaks at 10 to 14 uA about 100 ns into the ramp (`reports/gate_charge.md`), against the estimate's 20 uA through a 20 ns lag. The overshoot lies under it, because MOC, which the estimate does not hold, takes 48 to 50 uA off VOUT at the end of the falling ramp. At 50 pF, where the undershoot is worst and which the estimate did not run, the schematic gives 295.9 mV at ff_hot, VIN 1.4 V.

### Every point

`python scripts/tran_table.py build/signoff/ldo/spec/tran` on the run of the table of rows. Times are from the start of each ramp; settling is to within 2 mV of the settled output, from the ramp's start, as `amesize.measure.tran` reads it.

| Corner | VIN (V) | Cload (pF) | Undershoot (mV) | Lowest at (ns) | Settled after rise (us) | Overshoot (mV) | Highest at (ns) | Settled after fall (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.4 | 0 | 226.4 | 75 | 7.32 | 153.3 | 1005 | 6.32 |
| tt | 1.4 | 50 | 253.7 | 95 | 7.34 | 131.1 | 1035 | 7.27 |
| tt | 1.8 | 0 | 221.0 | 69 | 6.51 | 154.9 | 1005 | 5.85 |
| tt | 1.8 | 50 | 249.9 | 91 | 6.54 | 126.4 | 1037 | 6.12 |
| ss_hot | 1.4 | 0 | 261.7 | 89 | 9.21 | 181.3 | 1007 | 7.09 |
| ss_hot | 1.4 | 50 | 290.5 | 105 | 9.25 | 163.0 | 1047 | 6.83 |
| ss_hot | 1.8 | 0 | 256.6 | 81 | 8.12 | 194.2 | 1007 | 6.57 |
| ss_hot | 1.8 | 50 | 287.2 | 101 | 8.15 | 160.0 | 1047 | 4.50 |
| ss_cold | 1.4 | 0 | 193.7 | 79 | 6.88 | 135.4 | 1005 | 7.17 |
| ss_cold | 1.4 | 50 | 211.1 | 93 | 6.89 | 113.6 | 1041 | 8.68 |
| ss_cold | 1.8 | 0 | 189.2 | 71 | 6.11 | 135.2 | 1005 | 6.68 |
| ss_cold | 1.8 | 50 | 208.7 | 87 | 6.12 | 109.7 | 1047 | 7.76 |
| ff_hot | 1.4 | 0 | 257.9 | 71 | 8.17 | 172.1 | 1005 | 7.59 |
| ff_hot | 1.4 | 50 | 295.9 | 95 | 8.20 | 154.7 | 1031 | 7.59 |
| ff_hot | 1.8 | 0 | 254.4 | 67 | 7.30 | 182.3 | 1005 | 7.38 |
| ff_hot | 1.8 | 50 | 293.1 | 93 | 7.33 | 152.7 | 1035 | 7.45 |
| ff_cold | 1.4 | 0 | 189.4 | 65 | 5.64 | 125.5 | 1003 | 5.39 |
| ff_cold | 1.4 | 50 | 213.7 | 83 | 5.66 | 104.9 | 1029 | 6.65 |
| ff_cold | 1.8 | 0 | 185.0 | 57 | 5.03 | 124.5 | 1003 | 4.96 |
| ff_cold | 1.8 | 50 | 210.7 | 79 | 5.05 | 100.4 | 1031 | 5.86 |
| sf_hot | 1.4 | 0 | 245.9 | 75 | 8.21 | 176.9 | 1007 | 6.67 |
| sf_hot | 1.4 | 50 | 278.0 | 95 | 8.24 | 155.6 | 1047 | 6.86 |
| sf_hot | 1.8 | 0 | 241.0 | 69 | 7.24 | 187.3 | 1005 | 6.18 |
| sf_hot | 1.8 | 50 | 274.4 | 91 | 7.26 | 152.0 | 1047 | 4.99 |
| fs_cold | 1.4 | 0 | 203.9 | 79 | 6.33 | 128.5 | 1003 | 5.99 |
| fs_cold | 1.4 | 50 | 225.7 | 95 | 6.35 | 108.8 | 1029 | 6.89 |
| fs_cold | 1.8 | 0 | 198.6 | 71 | 5.58 | 127.6 | 1005 | 5.54 |
| fs_cold | 1.8 | 50 | 222.3 | 89 | 5.61 | 104.5 | 1033 | 6.14 |
| ff_hot_rhigh | 1.4 | 0 | 254.2 | 83 | 10.27 | 173.6 | 1005 | 9.34 |
| ff_hot_rhigh | 1.4 | 50 | 286.2 | 101 | 10.30 | 158.7 | 1031 | 9.48 |
| ff_hot_rhigh | 1.8 | 0 | 250.8 | 77 | 8.65 | 183.0 | 1005 | 8.85 |
| ff_hot_rhigh | 1.8 | 50 | 283.9 | 97 | 8.70 | 156.9 | 1035 | 9.11 |

The undershoot is worst at ff_hot with 50 pF and least at the cold corners with 0 pF; the overshoot is worst at the hot corners, VIN 1.8 V and 0 pF. The lowest output comes 57 to 105 ns into the rising ramp, while the load is still 0.57 to 1.05 mA, and the highest 3 to 47 ns after the load reaches zero. The output settles within 10.30 us of the rising ramp's start and 9.48 us of the falling one's (both ff_hot_rhigh, VIN 1.4 V, 50 pF).

### Large-signal figures

`reports/gate_charge.md` gives, at the same two points at 0 pF and at the worst points of both rows, the peak current into and out of the pass gate, the enhancement's own peaks, the charge moved onto the gate and the time from the start of each ramp to the peak deviation. The pass gate takes 13.0 to 18.0 uA of pull at its peak, 105 to 127 ns into the rising ramp, and 25.5 to 47.2 uA of push, 9 to 17 ns after the falling ramp ends. Neither side reaches our target of 50 uA (`miss:enhancement_peak_current`). The charge moved onto the gate over the rising step is -9.99 pC at ff_hot, VIN 1.4 V and -6.09 pC at ss_cold, VIN 1.8 V. The charge over the step at tt, VIN 1.6 V and 0 pF is held against the pass array's gate charge at both ends plus Cm times the change of VG - VOUT, within 20% (`tests/test_gate_charge.py`).

At rest, with no load, the enhancement's branches from VIN (MXD, MX, MXND, MXN, M26 and MOC) draw 1.91 uA at the least (ss_hot, VIN 1.4 V) and 3.63 uA at the most (ff_hot, VIN 1.8 V), counted in the quiescent current. At tt, VIN 1.6 V they are 0.14 uA (MXD), 0.06 (MX), 0.29 (MXND), 0.11 (MXN), 0.003 (M26) and 1.97 uA (MOC). Their sum is held against the change of the supply current when every device on the enhancement's nodes is cut out of a copy, within 20% (`tests/test_gate_charge.py`). A first-order sum from the mirror ratios of the netlist, 1.58 uA against 2.57 uA, misses its 40% and stands as `miss:rest_current_mirror_ratios`: MOC's drain at VOUT, against its diode's 0.29 V, carries about twice its W/L share. So the rest current is 38 to 73 times our target of 50 nA, and stands as `miss:sre_rest_current`. M25's own rest current is not counted: the loop takes it off M8.

### Tries on the way to the record

Each try ran `signoff sim signoff/ldo.toml tran --schematic` at every corner on a copy of the record over commit 651cc31, and the table gives the worst figure of the runs that settle. S1 to S3 of the last change (both sides driven by sensors coupled through 2.3 Mohm, bang-bang against 1 uA sources) are not repeated here; S1 reached 361.2 mV of undershoot with 16 of 32 runs cycling.

| Try | Change | Undershoot (mV) | Overshoot (mV) | Runs that do not settle |
|---|---|---|---|---|
| W1 | the record of 02ce67d with CSN only | 494.4 | 579.4 | 0 |
| W2 | S1 with CSN, and the coupling resistors at 4000 um | 375.1 | 457.6 | 4 |
| W3 | each sensor biased by a diode four times its size from a 40 nA copy of IBIAS or PB, switches in series with current limits that gave about 5 uA (pull, ff_hot) and 17 uA (push, ss_cold) | 370.5 | 526.0 | 0 |
| W4 | W3 with switches and limits four times stronger | 300.9 | 361.5 | 26 |
| W5 | W3 with switches and limits twice as strong and a diode on each sense node, so that each side mirrors its sensor's current beyond the sink or source | 398.4 | 585.5 | 0 |
| W6 | W5 with sensors of W/L 8, bias currents of 0.14 to 0.29 uA at tt (bias devices at L 2 um), a pull mirror of 38 and the push side back to a switch, its limit M26L at 2 fingers | 308.9 | 511.0 | 0 |
| W7 | W6 with MOC on SXN (16 fingers) and CXN at 30 by 30 um | 306.6 | 232.5 | 0 |
| W8 | W7 with an undershoot source (a PMOS from VIN to VOUT with its gate on SX), MOC at 32 fingers, CXN at 50 by 50 um, CX at 40 by 40 um | 288.0 | 190.2 | 0 |
| record | W8 without the undershoot source, CX at 20 by 20 um | 296.9 | 190.3 | 0 |

W4 shows the estimate's warning: the stronger enhancement cycles after the steps at most corners. W8 missed psrr_10khz in the whole run (-35.6 dB at ff_hot_rhigh, VIN 1.8 V, no load, 4 of 64 points out): the undershoot source's gate follows VOUT above the coupling corner, so VIN's ripple reaches VOUT through it. Without it, and with CX back at 20 by 20 um, psrr_10khz is met and the undershoot is 8.9 mV higher; without it and with CX kept at 40 by 40 um the bench read 293.8 mV.

### Tries on the undershoot row

The undershoot row misses. Each try below changed the record alone and ran the tran bench at every corner; none is kept.

| Try | Change | Undershoot (mV) | Overshoot (mV) |
|---|---|---|---|
| T1 | pull sensor MX at 4 fingers and its diode MXD at 16 | 289.3 at ss_hot, VIN 1.4 V, 50 pF | 190.3 |
| T2 | Cm 70 by 70 um (about 9.8 pF) | 287.0 at ff_hot, VIN 1.4 V, 50 pF | 195.1 |
| T3 | minimum-load sink MS at 24 fingers, about 2.2 uA more at no load by its ratio | 291.5 | 190.3 |
| T4 | pull mirror M25 at 4 fingers and its limit M25L at 8 | 296.5 | 190.5 |
| T5 | pass device 12 rows of 24 fingers (1440 um) | 289.6 | 191.0 |
| T6 | pull side's bias MXB and sink M24 at L 1 um, twice their current, then at L 0.5 um | 288.7, then 283.9 | 190.4 |
| T1 and T2 | | 281.7 | 195.0 |
| T1, T2 and T5 | | 280.1 | 195.9 |

Two more moved the quiescent current the other way: MS at 20 fingers (2 uA less) gave 302.7 mV, and the sensors' bias at half with MS at 20 fingers gave 314.0 mV and an overshoot of 216.5 mV. The combination of T1, T2 and T5, 280.1 mV, is the best figure reached; the other rows were not run on it.

Why the row is out of reach of this enhancement: the worst points lie at 50 pF, where the ramp of 10 mA/us takes 0.5 x 10 mA/us x (50 ns)^2 / 50 pF = 250 mV off the output in its first 50 ns, while the load is only 0.5 mA. To hold 200 mV the pass device must add about 0.3 mA within about 40 ns. At no load it runs at 27 uA, in weak inversion, so its gate must fall by about 0.1 V that soon, which takes some 30 uA into its gate (a few picofarads at this current) and Cm (8 pF) within tens of nanoseconds of the first millivolts of error. An enhancement that rests at a few microamps and turns on through a dead zone reaches 10 to 18 uA only at about 100 ns. A larger no-load pass current or an output capacitor would close it, and the quiescent budget holds neither (R21 in `doc/design_review.rst`).

### Reports on this record

`reports/line_regulation.md`, `reports/mismatch_groups.md`, `reports/gate_charge.md` and `reports/half_active_feedback_cap.md` were made at commit 1af43b8 and hold the current figures. The 20 copies of `reports/mismatch_groups.md` sit in one deck, so a device added to the cell shifts the draws of every copy. With an unconnected dummy device added to the cell of commit a542c1d, the output sigma with every group on went from 3.25 mV (the report at 650a605) to 5.50 mV, the figure that 1af43b8 gives with MD26, and the groups' variances from 162.6% of the whole to 96.1%. Both are estimates from 20 copies, and the circuit's change does not enter them. Sign-off's own 20 samples at tt, which draw each copy in a run of its own, give 3.97 mV at VIN 1.4 V on both records.

## Dropout

The dropout bench ran at every corner, with VIN swept from 1.8 V down to 1.0 V in 1 mV steps at 10 mA. The worst is the dropout_10ma row's figure in the table of rows, at sf_hot, the slowest pfet, and the least 63.6 mV at fs_cold. The dropout on the "c" and "rc" extractions (R5) waits for the regulator's layout.
