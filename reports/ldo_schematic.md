# Regulator rows on the schematic

Every figure in the table of rows was made by `signoff run signoff/ldo.toml` on the schematic of `ldo` (no layout yet), on the working tree of the change that added the tran and dropout benches, over commit 3e37a05, pinned to two cores with `taskset -c 0,1` (13 min 21 s in all, 799 s of it for the rows). The dc, loop and psrr figures are the same as those of the first run over commit 0148d95. The tries were made with `signoff sim CONFIG BENCH --schematic` at every corner, on copies of the record with the change named. Dc runs sweep the load from 0 to 10 mA, and the mismatch rows draw 20 samples with sign-off's fixed seeds.

## Rows

| Row | Limit | Worst figure | Where | Margin | State |
|---|---|---|---|---|---|
| vout_min | at least 1.164 V | 1.1705 V | ff_hot_rhigh, VIN 1.4 V | 6.5 mV | met |
| vout_max | at most 1.236 V | 1.2298 V | ff_hot_rhigh, VIN 1.8 V | 6.2 mV | met |
| vout_min_mismatch | at least 1.164 V | 1.1501 V | tt, VIN 1.4 V, sample 12 | -13.9 mV | missed, 14 of 40 samples |
| vout_max_mismatch | at most 1.236 V | 1.2177 V | tt, VIN 1.8 V, sample 13 | 18.3 mV | met |
| vout_min_3sigma | at least 1.164 V | 1.1304 V | ff_hot, VIN 1.4 V | -33.6 mV | missed |
| vout_max_3sigma | at most 1.236 V | 1.2536 V | ff_hot_rhigh, VIN 1.8 V | -17.6 mV | missed |
| quiescent_current | at most 50 uA | 45.2 uA | ff_cold, VIN 1.8 V | 4.8 uA | met |
| quiescent_current_mismatch | at most 50 uA | 46.5 uA | tt, VIN 1.8 V, sample 15 | 3.5 uA | met |
| phase_margin_0ma | at least 45 deg | 52.0 deg | ff_cold, VIN 1.8 V, 50 pF | 7.0 deg | met |
| phase_margin_10ma | at least 45 deg | 73.4 deg | ff_cold, VIN 1.8 V, 50 pF | 28.4 deg | met |
| phase_margin_between | at least 45 deg | 74.0 deg | ff_cold, VIN 1.8 V, 100 uA, 50 pF | 29.0 deg | met |
| psrr_10khz | at most -40 dB | -26.0 dB | ff_hot_rhigh, VIN 1.4 V, 0 mA, 0 pF | -14.0 dB | missed, 54 of 64 points |
| psrr_1mhz (stretch) | at most -20 dB | +0.4 dB | ss_cold, VIN 1.8 V, 0 mA, 50 pF | -20.4 dB | missed, gates nothing |
| load_step_undershoot | at most 200 mV | 472.4 mV | ff_hot, VIN 1.4 V, 50 pF | -272.4 mV | missed, 32 of 32 points |
| load_step_overshoot | at most 200 mV | 731.6 mV | ss_cold, VIN 1.8 V, 0 pF | -531.6 mV | missed, 32 of 32 points |
| dropout_10ma | at most 200 mV | 118.5 mV | sf_hot | 81.5 mV | met |

The phase-margin rows ran at 0, 5, 15 and 50 pF at every load they name, and the lowest margin of each lies at 50 pF, not between the ends.

## Points asked for by the design review

| Review | Point | Figure |
|---|---|---|
| R3 | ss_cold, VIN 1.4 V, 0 mA, 50 pF | VOUT 1.1793 to 1.2010 V over the dc sweep, 38.9 uA, phase margin 62.8 deg, PSRR at 10 kHz -26.8 dB |
| R7 | ss_hot, VIN 1.4 V, 10 mA, 50 pF | PSRR at 10 kHz -27.5 dB |
| R7 | ff_hot, VIN 1.8 V, 0 mA (0 and 50 pF) | PSRR at 10 kHz -30.0 dB |
| R16 | VIN 1.4 V, 10 mA, 0 and 50 pF | PSRR at 10 kHz -27.5 dB at sf_hot, -29.8 dB at ss_cold, -27.5 dB at ss_hot |
| R17 | VIN 1.8 V, 0 mA | highest VOUT 1.2287 V at ff_hot and 1.2298 V at ff_hot_rhigh |
| R4 | tran, VIN 1.4 V, 0 pF | undershoot 280.9 mV at ss_cold and 417.9 mV at ss_hot; with the slew-rate enhancement disabled, 286.9 and 427.7 mV |
| R13 | tran, every point | the lowest output comes 185 to 353 ns into the rising ramp, while the load is still 1.9 to 3.5 mA |
| R5 | dropout on the "c" and "rc" extractions at sf_hot | not run, because the regulator has no layout; on the schematic 118.5 mV at sf_hot |

The pass device now sits at a gate of 0.405 V at ss_cold, VIN 1.4 V and 10 mA (`amesize size --estimate`), against 0.26 V for the first array. In the regulator at that point the gate is at 0.413 V, where the pull-down M8 carries 7.0 uA with a saturation voltage of 71 mV (ngspice operating point of `cells/ldo.spice`, ss at -40 C, same tree). PSRR at VIN 1.4 V and 10 mA moved from the -23 to -28 dB of the feasibility run to -27.5 to -29.8 dB. It is still the loop gain at 10 kHz that is short: the amplifier is a single stage, its DC loop gain at 10 mA and VIN 1.4 V is about 36 dB, and the pass device in triode adds little.

## Tries

The rows that missed on the first sizes were phase_margin_0ma, psrr_10khz and the mismatch rows, and vout_max at ff_hot_rhigh while the pass device had 672 fingers. Each try changed the record as named and ran the benches at every corner.

| Try | Change | phase_margin_0ma | psrr_10khz | vout_max | vout_min_3sigma, vout_max_3sigma | quiescent_current, with mismatch |
|---|---|---|---|---|---|---|
| First sizes | Cm 10 pF, pass 672 fingers | 42.2 deg | -25.7 dB | 1.2361 V | 1.1213, 1.2618 V | 45.2, 46.5 uA |
| 0 | pass 624 fingers, from the estimate | 42.4 deg | -26.3 dB | 1.2322 V | 1.1207, 1.2573 V | 45.2, 46.5 uA |
| 1 | try 0 with Cm 15 pF | 55.0 deg | -24.9 dB | 1.2322 V | 1.1207, 1.2573 V | 45.2, 46.5 uA |
| 2 | try 0 with the minimum-load sink at 26 fingers (no-load current +4 uA) | 44.7 deg | -26.3 dB | 1.2252 V | 1.1207, 1.2494 V | 49.9, 51.3 uA |
| 3 | tries 1 and 2 together | 57.8 deg | -25.5 dB | 1.2252 V | as try 2 | 49.9, 51.3 uA |
| 4 | try 1 with the push mirror M6, M7 at L 2 um (more gain at PG) | 49.1 deg | -24.8 dB | | | |
| 5 | try 1 with three times the load-adaptive tail (MA2 3 fingers) | 54.7 deg | -25.0 dB, 48 of 64 points out | 1.2327 V | 1.1254, 1.2577 V | 73.7, 78.9 uA |
| 6 | try 5 with the input pair at 8 fingers | | | 1.2302 V | 1.1374, 1.2539 V | 78.8, 79.5 uA |
| 7 | try 5 with every amplifier mirror at twice its fingers | | | 1.2197 V (vout_min 1.1593 V) | 1.1078, 1.2454 V | 73.6, 79.9 uA |
| 8, kept | try 1 with the input pair at 8 fingers | 52.0 deg | -26.0 dB | 1.2298 V | 1.1304, 1.2536 V | 45.2, 46.5 uA |

Try 8 is the record. It meets every phase-margin row, the output rows without mismatch and both quiescent-current rows.

PSRR at 10 kHz was tried three ways (tries 1, 4 and 5) and moved by no more than 1.5 dB at its worst point, while the limit is 14 dB away. The worst points sit at VIN 1.4 V, at no load where the push device runs within tens of millivolts of VIN, and at 10 mA where the pass device is in triode. The loop gain at 10 kHz has to rise by about 20 dB there, which a single-stage amplifier with its pole at the pass gate cannot give inside 50 uA. The sizing stage takes this row with the amplifier's structure as a variable.

The mismatch rows were tried three ways (tries 6, 7 and 8). The spread of VOUT over 20 samples is about 10 mV sigma whatever the pair or mirror area, so it comes from several devices at once (pair, mirrors, Gma and Gmf bias currents) rather than one. With the output's systematic error (-23 to -30 mV at 10 mA from the load regulation, +30 mV at ff_hot_rhigh and no load) the 36 mV window leaves room for a sigma of about 5 mV. That needs all of the amplifier's matched devices several times larger, which the sizing stage must weigh against the poles at D1, D2 and PD.

## Load step

The tran bench ran at every corner, at VIN 1.4 and 1.8 V and at 0 and 50 pF. Both rows miss at all 32 points. The undershoot lies between 266 and 472 mV and is worst hot, where the pass device's subthreshold slope is largest. The overshoot lies between 225 and 732 mV and is worst at VIN 1.8 V. At VIN 1.4 V it is held near 225 mV only because VOUT cannot rise above VIN. The output settles to within 2 mV at most 10.4 us after the rising ramp (ss_hot, VIN 1.4 V, 50 pF) and 12.7 us after the falling one (ss_cold, VIN 1.4 V, 0 pF), so the bench's 24 us after each ramp leave room for the 2 us settling check.

A transient run of the record with its inner nodes and device currents saved (ngspice with the kit's tt models on `cells/ldo.spice`, VIN 1.8 V, 0 pF, the bench's load schedule) shows what limits both edges. With no load capacitor the pass current follows the load at every instant, so VOUT moves until Cm has dragged the pass gate to where the pass device carries the load.

- Rising ramp. At no load the pass device carries 27.7 uA in weak inversion with its gate at 1.483 V. 32 ns into the ramp, with 0.33 mA of load, VOUT is already 200 mV down. Its lowest point, 0.856 V, comes 240 ns into the ramp at 2.4 mA, by which time the gate has fallen 0.29 V for 0.35 V of VOUT. Over that time the pull device M8 rises from 4.8 to 10.8 uA, the slew-rate enhancement M25 reaches 0.75 uA, and the push device M7 falls to 0. On 25 pF of gate and Cm, 11 uA moves the gate 0.1 V in 230 ns, so nearly all of the gate's travel comes through Cm.
- Falling ramp. M7 pushes 12.5 to 18 uA while M8 still pulls 3 to 11 uA, so the gate rises on 2 to 15 uA. At 30.95 us, with 0.5 mA of load left, the gate is at 1.316 V. In the last 50 ns of the ramp VOUT rises by 0.4 V and drags the gate through Cm to 1.763 V, which cuts the pass device off. VOUT then falls on the minimum-load sink and the divider alone, through 1.2 V to 1.096 V, before the amplifier pulls the gate back.

The slew-rate enhancement as drawn adds little, because its sensor MX is 0.42 um by 8 um at 61 nA. Disabled in a copy, with the gate of M25 tied to VSS, the undershoot grows only from 280.9 to 286.9 mV at ss_cold and from 417.9 to 427.7 mV at ss_hot (VIN 1.4 V, 0 pF).

By the same arithmetic, holding the drop to 200 mV at 0 pF takes a few tens of microamps on the pass gate within the first 100 ns of either ramp (an estimate from the gate travel and capacitance above, not a run), from circuits that draw well under a microamp at rest. A rest current on the pass gate has its own cost. In try L1 below, M25 draws 0.74 uA at rest, and the no-load output at tt and VIN 1.6 V moves from 1.2017 to 1.2171 V (ngspice operating points of both netlists), about 20 mV a microamp.

### Tries

Each try changed a copy of the record and ran the tran bench at every corner with `signoff sim`, and its `tran.dat` files were then read by `amesize.measure.tran`, the bench's post command. The settled no-load output is the mean VOUT over the 2 us before the rising ramp, so it shows the dc error that a try brings.

| Try | Change | Undershoot | Overshoot | Settled no-load output |
|---|---|---|---|---|
| Record | as drawn | 472.4 mV | 731.6 mV | 1.1989 to 1.2298 V |
| L1 | slew-rate sensor MX in weak inversion (4 um by 1 um), biased from a diode of its own size fed with about 40 nA from IBIAS, M25 at 10 fingers | 327.8 mV | 727.9 mV | 1.2094 to 1.2607 V |
| L1a | try L1 with M25 at 20 fingers and the pull device M8 at 5 fingers, to balance the larger rest current | 329.1 mV | 730.3 mV | 1.2061 to 1.2802 V |
| L1b | try L1 with Ca at 60 by 60 um (7.2 pF) | 327.8 mV | 643.7 mV | 1.2094 to 1.2607 V |
| L2 | try L1 with the mirror M24, M25 at L 0.5 um, a quarter of the gate area on SN | 305.0 mV | 727.2 mV | 1.2101 to 1.2649 V |
| L3 | try L2 with Ca at 60 by 60 um and the push mirror M6, M7 at L 0.5 um | 307.7 mV | 618.4 mV | 1.2035 to 1.2347 V |

Try L1 took 145 mV off the worst undershoot, but the rest current of M25 raised the settled no-load output above 1.236 V at the fast corners. Doubling M25 (L1a) changed nothing, which showed that the speed of node SN, charged by MX into the gates of M24 and M25, sets the enhancement's response rather than the width of M25. Try L2 shortened M24 and M25 and gained 23 mV. A four times larger Ca (L1b and L3) took 90 to 110 mV off the worst overshoot. Try L3 was run on every bench. Its vout_min fell to 1.1053 V (ff_hot, VIN 1.4 V), phase_margin_0ma to 42.6 deg (ff_cold, VIN 1.8 V, 50 pF) and psrr_10khz to -17.7 dB, so it breaks three rows that the record meets, while both load-step rows still miss by 100 mV or more.

No try is kept, and the record is as before, so the dc, loop and psrr rows are unchanged. The best figures stand in `signoff/pending`: 305.0 mV of undershoot (try L2) and 618.4 mV of overshoot (try L3), each on a design that misses other rows, and 472.4 and 731.6 mV on the record. The sizing stage takes the slew-rate enhancement and the dynamic biasing with their rest currents as variables, and needs a large-signal model of both edges (R4) rather than the small-signal loop alone.

## Dropout

The dropout bench ran at every corner, with VIN swept from 1.8 V down to 1.0 V in 1 mV steps at 10 mA. The worst is 118.5 mV at sf_hot, the slowest pfet as the plan expected, and the least 77.2 mV at ss_cold. The band edge at ff_hot lies at 1.1616 V, because the output at 10 mA and VIN 1.8 V is only 1.1733 V there. The dropout on the "c" and "rc" extractions (R5) waits for the regulator's layout.
