# Regulator rows on the schematic

Every figure in the table of rows was made by `signoff run signoff/ldo.toml -j 6` on the schematic of `ldo` (no layout yet), on the working tree of the change for the first stage's accuracy, over commit de26f82 (379 s on six cores; the run on two cores is timed by CI). The record is `designs/ldo_10ma.toml` of that change. The tries were made with `signoff sim signoff/ldo.toml BENCH --schematic` at every corner, on the record with the change named. Dc runs sweep the load from 0 to 10 mA, and the mismatch rows draw 20 samples with sign-off's fixed seeds.

## Rows

The column "Before" gives the figure of the two-stage amplifier as first drawn (commit de26f82), so that every row that moved can be read off. The one-stage amplifier's figures are in `doc/design_review.rst` (R20).

| Row | Limit | Worst figure | Where | Margin | State | Before |
|---|---|---|---|---|---|---|
| vout_min | at least 1.164 V | 1.1990 V | ff_hot, VIN 1.4 V | 35.0 mV | met | 1.1990 V |
| vout_max | at most 1.236 V | 1.2007 V | ff_hot_rhigh, VIN 1.8 V | 35.3 mV | met | 1.2008 V |
| vout_min_mismatch | at least 1.164 V | 1.1916 V | tt, VIN 1.4 V, sample 14 | 27.6 mV | met | 1.1830 V |
| vout_max_mismatch | at most 1.236 V | 1.2072 V | tt, VIN 1.4 V, sample 10 | 28.8 mV | met | 1.2144 V |
| vout_min_3sigma | at least 1.164 V | 1.1867 V | fs_cold, VIN 1.4 V | 22.7 mV | met | 1.1730 V |
| vout_max_3sigma | at most 1.236 V | 1.2118 V | ss_cold, VIN 1.4 V | 24.2 mV | met | 1.2265 V |
| quiescent_current | at most 50 uA | 43.6 uA | ff_cold, VIN 1.8 V | 6.4 uA | met | 44.2 uA |
| quiescent_current_mismatch | at most 50 uA | 45.7 uA | tt, VIN 1.8 V, sample 5 | 4.3 uA | met | 46.2 uA |
| phase_margin_0ma | at least 45 deg | 51.4 deg | ff_cold, VIN 1.8 V, 50 pF | 6.4 deg | met | 53.2 deg |
| phase_margin_10ma | at least 45 deg | 75.5 deg | ff_hot, VIN 1.4 V, 50 pF | 30.5 deg | met | 74.8 deg |
| phase_margin_between | at least 45 deg | 71.8 deg | ff_cold, VIN 1.8 V, 100 uA, 50 pF | 26.8 deg | met | 74.6 deg |
| psrr_10khz | at most -40 dB | -41.1 dB | ss_hot, VIN 1.4 V, 10 mA, 50 pF | 1.1 dB | met | -40.3 dB at ss_cold |
| psrr_1mhz (stretch) | at most -20 dB | +0.38 dB | sf_hot, VIN 1.4 V, 0 mA, 50 pF | -20.4 dB | missed, gates nothing | +0.05 dB |
| load_step_undershoot | at most 200 mV | 494.8 mV | ff_hot, VIN 1.8 V, 50 pF | -294.8 mV | missed, 32 of 32 points | 484.7 mV |
| load_step_overshoot | at most 200 mV | 643.6 mV | ss_cold, VIN 1.8 V, 0 pF | -443.6 mV | missed, 32 of 32 points | 642.8 mV |
| dropout_10ma | at most 200 mV | 101.9 mV | sf_hot | 98.1 mV | met | 102.1 mV |

Every row but the two load-step rows is met on the schematic, as before. The mismatch rows moved most, because the netlist now gives the kit the number of fingers of each device for its mismatch (below). What else moved: phase_margin_0ma fell by 1.8 deg and phase_margin_between by 2.8 deg, from the larger Gma bias devices, and the undershoot grew by 10.1 mV; neither load-step row was tried here. PSRR at 10 kHz at ss_cold and VIN 1.4 V went from -40.3 to -51.5 dB, and its worst point is now ss_hot, VIN 1.4 V, 10 mA. The half-Ca fault is still not caught (below).

The loop bench gives a DC loop gain of 55.9 dB at the least (ff_hot, VIN 1.4 V, 10 mA) and 89.8 dB at the most. The least gain margin is 10.9 dB (ff_cold, VIN 1.8 V, 15 pF, no load). The lowest margin of each phase-margin row lies at 50 pF.

At tt, VIN 1.6 V and 10 mA the DC loop gain from the loop bench and the product of the stages' gains from the operating point's gm and gds agree within 2 dB (`tests/test_ldo_schematic.py`; every stage gives 17 dB or more, so a missing stage fails).

## The first stage's accuracy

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

The output sigma is now 4.19 mV at tt, under the plan's 5 mV, and three sigma of the worst corner's 20 samples leaves 22.7 mV and 24.2 mV of the window. The loads M3, M4 are the largest group left. Widening them costs no-load phase margin through the capacitance at D1 and V1.

## Points asked for by the design review

| Review | Point | Figure |
|---|---|---|
| R3 | ss_cold, VIN 1.4 V, 0 mA, 50 pF | VOUT 1.1994 to 1.2000 V over the dc sweep, 39.3 uA, phase margin 60.1 deg, PSRR at 10 kHz -51.5 dB |
| R7 | ss_hot, VIN 1.4 V, 10 mA, 50 pF | PSRR at 10 kHz -41.1 dB |
| R7 | ff_hot, VIN 1.8 V, 0 mA (0 and 50 pF) | PSRR at 10 kHz -59.1 dB |
| R16 | VIN 1.4 V, 10 mA, 0 and 50 pF | PSRR at 10 kHz -42.9 dB at sf_hot, -53.4 dB at ss_cold, -41.1 dB at ss_hot |
| R17 | VIN 1.8 V, 0 mA | highest VOUT 1.2007 V at ff_hot and at ff_hot_rhigh |
| R4 | tran, VIN 1.4 V, 0 pF | undershoot 272.4 mV at ss_cold and 424.7 mV at ss_hot |
| R13 | tran, every point | the lowest output comes 187 to 449 ns into the rising ramp, while the load is still 1.9 to 4.5 mA |
| R5 | dropout on the "c" and "rc" extractions at sf_hot | not run, because the regulator has no layout; on the schematic 101.9 mV at sf_hot |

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

The tran bench ran at every corner, at VIN 1.4 and 1.8 V and at 0 and 50 pF. Both rows miss at all 32 points. The undershoot lies between 265 and 495 mV and is worst at ff_hot, VIN 1.8 V, with 50 pF. The overshoot lies between 202 and 644 mV and is worst at ss_cold, VIN 1.8 V and 0 pF; at VIN 1.4 V it is held near 202 mV at ff_hot only because VOUT cannot rise above VIN. The output settles to within 2 mV at most 14.6 us after the rising ramp (ss_hot, VIN 1.4 V, 50 pF) and 11.2 us after the falling one (ff_hot, VIN 1.8 V, 50 pF). The lowest output comes 187 to 449 ns into the rising ramp, while the load is still 1.9 to 4.5 mA, and the highest 1.03 to 1.34 us after the falling ramp starts, 27 to 341 ns after the load reaches zero.

The slew-rate enhancement is the one-stage schematic's (MX, M24, M25, 61 nA at rest). The one-stage tries L1 to L3, with their best figures of 305.0 mV (undershoot) and 618.4 mV (overshoot), each on a design that missed other rows, are in this file as committed in 2de03b2. The load-step rows are not tried on the two-stage record yet. `reports/gate_charge.md` gives the currents into the pass gate at the worst points (commit 02ce67d): the pull side reaches only 10.4 uA at ff_hot, VIN 1.4 V and 9.3 uA at ss_cold, VIN 1.8 V, 0.6 to 0.8 us into the rising ramp, while the output is lowest 0.22 to 0.36 us into it, and the push side 11.5 and 90.1 uA. The charge moved onto the gate over the rising step, -6.11 pC at ss_cold and -10.02 pC at ff_hot, is held against the pass array's gate charge at both ends plus Cm times the change of VG - VOUT at tt (`tests/test_gate_charge.py`, -7.15 against -7.06 pC).

`reports/step_estimate.md` is the estimate before the enhancement is drawn: the tran schedule at 0 pF on the record's pass array and a kit MIM Cm, with the amplifier replaced by an idealised driver (a linear part crossing near 1 MHz and limited to 5 uA, an enhancement of I_e beyond a turn-on error V_on through a 20 ns lag) and an ideal minimum load (`python -m amesize.verify.step_estimate`, commit 02ce67d). With no enhancement, 25 uA of minimum load and Cm of 8 pF it gives 430.8 mV of undershoot at ff_hot, VIN 1.4 V and 347.6 mV of overshoot at ss_cold, VIN 1.8 V, against the record's 494.8 and 643.6 mV. With 20 uA beyond 80 mV it gives 198.4 and 190.3 mV at ff_hot and 152.1 and 211.8 mV at ss_cold (Cm 8 pF), or 233.0 and 181.2 mV and 171.6 and 185.8 mV (Cm 4 pF). With a 20 to 40 mV turn-on, or 50 uA or more of enhancement, most runs cycle and do not settle. A 50 uA minimum load meets both points with some of these enhancements but takes the no-load current to 66.6 uA, over the 50 uA budget. So no point of this grid meets both worst points within 50 uA. The estimate's no-driver case is held against charge conservation on the gate node by hand at tt (`tests/test_step_estimate.py`, within 15%).

Three first tries of an enhancement on both sides were run with `signoff sim signoff/ldo.toml tran --schematic` at every corner, on copies of the record over commit 1c68e55, and none is kept. Each side had a sensor with its gate coupled to VSENSE (the pull side's MX through Cx and Rx as before, the push side's through a copy of them from IBIAS) that works against a 1 uA current source, so that its drain node stays at a rail until the sensor's current outgrows the source, and then turns on a device of 4 by 0.5 um, 4 fingers, onto the pass gate. At rest the two drive devices carry 23 pA and 1.4 nA at tt.

| Try | Change | Worst undershoot of the runs that settle | Worst overshoot | Runs that do not settle |
|---|---|---|---|---|
| S1 | sensors at a quarter of their source's current at rest (a dead zone of about 50 mV) | 361.2 mV | 592.3 mV | 16 of 32, most at VIN 1.8 V |
| S2 | S1 with an eighth (about 75 mV) and drive devices of 2 fingers | 476.1 mV | 874.9 mV | 1 of 32 |
| S3 | S1 with the push side off | 362.1 mV | 760.1 mV | 5 of 32 |

In S1 the worst undershoot of the runs that settle is 361.2 mV, against 494.8 mV on the record, but the runs that do not settle cycle after the falling ramp. The sensors are coupled through Cx, so they see the change of VSENSE over about 1 us and not its level: when the output falls back from an overshoot to 1.2 V, the pull side reads that as an undershoot and fires. An enhancement that senses the level of the error, against VREF, is the next try.

## Dropout

The dropout bench ran at every corner, with VIN swept from 1.8 V down to 1.0 V in 1 mV steps at 10 mA. The worst is 101.9 mV at sf_hot, the slowest pfet as the plan expected, and the least 63.6 mV at fs_cold. The dropout on the "c" and "rc" extractions (R5) waits for the regulator's layout.
