# Regulator rows on the schematic

Every figure below was made by `signoff run signoff/ldo.toml` on the schematic of `ldo` (no layout yet), on the working tree of this change over commit 0148d95, pinned to two cores with `taskset -c 0,1` (13 min in all). The tries were made with `signoff sim CONFIG BENCH --schematic` at every corner, on copies of the record with the change named. Dc runs sweep the load from 0 to 10 mA; the mismatch rows draw 20 samples with sign-off's fixed seeds.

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

The load-step and dropout rows wait for their benches. The phase-margin rows ran at 0, 5, 15 and 50 pF at every load they name, and the lowest margin of each lies at 50 pF, not between the ends.

## Points asked for by the design review

| Review | Point | Figure |
|---|---|---|
| R3 | ss_cold, VIN 1.4 V, 0 mA, 50 pF | VOUT 1.1793 to 1.2010 V over the dc sweep, 38.9 uA, phase margin 62.8 deg, PSRR at 10 kHz -26.8 dB |
| R7 | ss_hot, VIN 1.4 V, 10 mA, 50 pF | PSRR at 10 kHz -27.5 dB |
| R7 | ff_hot, VIN 1.8 V, 0 mA (0 and 50 pF) | PSRR at 10 kHz -30.0 dB |
| R16 | VIN 1.4 V, 10 mA, 0 and 50 pF | PSRR at 10 kHz -27.5 dB at sf_hot, -29.8 dB at ss_cold, -27.5 dB at ss_hot |
| R17 | VIN 1.8 V, 0 mA | highest VOUT 1.2287 V at ff_hot and 1.2298 V at ff_hot_rhigh |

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
