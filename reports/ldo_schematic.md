# Regulator rows on the schematic

Every figure in the table of rows was made by `signoff run signoff/ldo.toml -j 6` on the schematic of `ldo` (no layout yet), on the working tree of the change that drew the two-stage amplifier, over commit 0e2d1c3 (345 s on six cores; the run on two cores is timed by CI). The record is `designs/ldo_10ma.toml` of that change. The tries were made with `signoff sim signoff/ldo.toml BENCH --schematic` at every corner, on the record with the change named. Dc runs sweep the load from 0 to 10 mA, and the mismatch rows draw 20 samples with sign-off's fixed seeds.

## Rows

The column "Before" gives the one-stage amplifier's figure (commit 0148d95 for dc, loop and psrr, 3e37a05 for tran and dropout), so that every row that moved can be read off.

| Row | Limit | Worst figure | Where | Margin | State | Before |
|---|---|---|---|---|---|---|
| vout_min | at least 1.164 V | 1.1990 V | ff_hot, VIN 1.4 V | 35.0 mV | met | 1.1705 V, met |
| vout_max | at most 1.236 V | 1.2008 V | ff_hot_rhigh, VIN 1.8 V | 35.2 mV | met | 1.2298 V, met |
| vout_min_mismatch | at least 1.164 V | 1.1830 V | tt, VIN 1.4 V, sample 13 | 19.0 mV | met | 1.1501 V, missed |
| vout_max_mismatch | at most 1.236 V | 1.2144 V | tt, VIN 1.8 V, sample 5 | 21.6 mV | met | 1.2177 V, met |
| vout_min_3sigma | at least 1.164 V | 1.1730 V | ss_cold, VIN 1.4 V | 9.0 mV | met | 1.1304 V, missed |
| vout_max_3sigma | at most 1.236 V | 1.2265 V | ss_cold, VIN 1.4 V | 9.5 mV | met | 1.2536 V, missed |
| quiescent_current | at most 50 uA | 44.2 uA | ff_cold, VIN 1.8 V | 5.8 uA | met | 45.2 uA, met |
| quiescent_current_mismatch | at most 50 uA | 46.2 uA | tt, VIN 1.8 V, sample 5 | 3.8 uA | met | 46.5 uA, met |
| phase_margin_0ma | at least 45 deg | 53.2 deg | ff_cold, VIN 1.8 V, 50 pF | 8.2 deg | met | 52.0 deg, met |
| phase_margin_10ma | at least 45 deg | 74.8 deg | ff_hot, VIN 1.4 V, 50 pF | 29.8 deg | met | 73.4 deg, met |
| phase_margin_between | at least 45 deg | 74.6 deg | ff_cold, VIN 1.8 V, 100 uA, 50 pF | 29.6 deg | met | 74.0 deg, met |
| psrr_10khz | at most -40 dB | -40.3 dB | ss_cold, VIN 1.4 V, 0 mA, 50 pF | 0.3 dB | met | -26.0 dB, missed |
| psrr_1mhz (stretch) | at most -20 dB | +0.05 dB | sf_hot, VIN 1.4 V, 0 mA, 50 pF | -20.1 dB | missed, gates nothing | +0.4 dB |
| load_step_undershoot | at most 200 mV | 484.7 mV | ff_hot, VIN 1.8 V, 50 pF | -284.7 mV | missed, 32 of 32 points | 472.4 mV |
| load_step_overshoot | at most 200 mV | 642.8 mV | ss_cold, VIN 1.8 V, 0 pF | -442.8 mV | missed, 32 of 32 points | 731.6 mV |
| dropout_10ma | at most 200 mV | 102.1 mV | sf_hot | 97.9 mV | met | 118.5 mV |

Every row of the specification but the two load-step rows is met on the schematic. The undershoot is 12.3 mV worse than with one stage; it is reported and not tried here, since the next change rebuilds the slew-rate enhancement. No other row that was met before misses now. The faults check plants the half-Ca fault, which is not caught (below).

The loop bench gives a DC loop gain of 55.5 dB at the least (ff_hot, VIN 1.4 V, 10 mA) and 89.6 dB at the most, against about 36 dB for one stage at VIN 1.4 V and 10 mA. The least gain margin is 10.9 dB (ff_cold, VIN 1.8 V, 15 pF, no load). The phase-margin rows ran at 0, 5, 15 and 50 pF at every load they name, and the lowest margin of each lies at 50 pF.

At tt, VIN 1.6 V and 10 mA the loop bench reads 76.2 dB of DC loop gain. The product of the stages from the operating point's gm and gds is 32.4 dB for the first stage (gm of M2 over the conductance at V1, where MGV's share comes through the common-gate MGC), 31.8 dB for the second (gm of M8 over the conductance at the pass gate), 17.9 dB for the pass device into VOUT, and -6.0 dB for the divider, about 76.1 dB in all (`tests/test_ldo_schematic.py`, within 2 dB; every stage gives 17 dB or more, so a missing stage fails).

## Points asked for by the design review

| Review | Point | Figure |
|---|---|---|
| R3 | ss_cold, VIN 1.4 V, 0 mA, 50 pF | VOUT 1.1993 to 1.2001 V over the dc sweep, 39.3 uA, phase margin 63.7 deg, PSRR at 10 kHz -40.3 dB |
| R7 | ss_hot, VIN 1.4 V, 10 mA, 50 pF | PSRR at 10 kHz -42.1 dB |
| R7 | ff_hot, VIN 1.8 V, 0 mA (0 and 50 pF) | PSRR at 10 kHz -59.5 dB |
| R16 | VIN 1.4 V, 10 mA, 0 and 50 pF | PSRR at 10 kHz -44.5 dB at sf_hot, -44.7 dB at ss_cold, -42.1 dB at ss_hot |
| R17 | VIN 1.8 V, 0 mA | highest VOUT 1.2008 V at ff_hot and at ff_hot_rhigh |
| R4 | tran, VIN 1.4 V, 0 pF | undershoot 270.5 mV at ss_cold and 414.7 mV at ss_hot |
| R13 | tran, every point | the lowest output comes 169 to 417 ns into the rising ramp, while the load is still 1.7 to 4.2 mA |
| R5 | dropout on the "c" and "rc" extractions at sf_hot | not run, because the regulator has no layout; on the schematic 102.1 mV at sf_hot |

## The two-stage amplifier

`doc/ldo.md` describes the circuit. The first stage is the PMOS pair M1, M2 on the mirror M3, M4, with its output V1 compensated to VSS by C1. The second stage is class AB: M8 pulls the pass gate from V1, and M7 pushes it from VIN, set by D1 through M5 and the mirror M6. Ca feeds VSENSE into the source X of the common-gate MGA, whose drain is D1, so the active feedback reaches both the push side and, through the mirror, V1. MGS holds a fixed 1 uA in MGA, and MGV with its own common-gate MGC puts the same current into V1.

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

Without Ca the no-load margin misses, so the active feedback carries part of it, and 34 by 34 um is the best of these areas. Halved, Ca gives 51.7 deg at the worst corner (`reports/half_active_feedback_cap.md`, every corner and load capacitance), so the half-Ca fault is not caught and stays on `signoff/pending`. With the 2 uA Gma bias of try 1 the margin rose from 39.0 deg at 5 by 5 um to 55.9 deg at 34 by 34 um, with 50.1 deg at 24 by 24 um: the fault was not caught there either.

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

The tran bench ran at every corner, at VIN 1.4 and 1.8 V and at 0 and 50 pF. Both rows miss at all 32 points. The undershoot lies between 257 and 485 mV and is worst at ff_hot with 50 pF. The overshoot lies between 202 and 643 mV and is worst at ss_cold, VIN 1.8 V and 0 pF; at VIN 1.4 V it is held near 202 mV at ff_hot only because VOUT cannot rise above VIN. The output settles to within 2 mV at most 14.1 us after the rising ramp (ss_hot, VIN 1.4 V, 50 pF) and 10.8 us after the falling one (ff_hot, VIN 1.8 V, 50 pF). The lowest output comes 169 to 417 ns into the rising ramp, while the load is still 1.7 to 4.2 mA, and the highest 1.03 to 1.34 us after the falling ramp starts, 29 to 343 ns after the load reaches zero.

The slew-rate enhancement is the one-stage schematic's (MX, M24, M25, 61 nA at rest). The one-stage tries L1 to L3, with their best figures of 305.0 mV (undershoot) and 618.4 mV (overshoot), each on a design that missed other rows, are in this file as committed in 2de03b2. The load-step rows are not tried on the two-stage record here.

## Dropout

The dropout bench ran at every corner, with VIN swept from 1.8 V down to 1.0 V in 1 mV steps at 10 mA. The worst is 102.1 mV at sf_hot, the slowest pfet as the plan expected, and the least 63.7 mV at fs_cold. The dropout on the "c" and "rc" extractions (R5) waits for the regulator's layout.
