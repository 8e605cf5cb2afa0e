# The regulator

The regulator holds VOUT at 1.2 V from VIN 1.4 to 1.8 V for loads of 0 to 10 mA and 0 to 50 pF, with no output capacitor of its own. Its schematic `cells/ldo.spice` is written by `amesize netlist` from `designs/ldo_10ma.toml`, and every size in it is a first size set by hand until the sizing stage replaces it.

## How it works

The error amplifier compares VREF (0.6 V) with FB, the midpoint of a 1:1 divider on VSENSE, on a PMOS input pair (M1, M2). Its loads are two NMOS diodes (M3, M4), and the pair's currents are mirrored onto the pass gate PG: the VREF side pushes through M5 and the PMOS mirror M6/M7, which is referred to VIN, and the feedback side pulls through M8. When VOUT rises, M2 carries less, M1 more, and PG moves toward VIN, so the pass device conducts less. The amplifier is a single gain stage. Its output node PG carries the pass gate's 6 to 20 pF, and the Miller capacitor Cm from PG to VOUT splits the pass gate pole from the output pole, so the loop has one dominant pole at PG at every load.

The other blocks of the plan are around this core:

- **Active feedback.** Ca couples VSENSE into the source of the common-gate PMOS Gma (MGA), whose drain feeds the push-side diode D1. A rising output raises the push current through M5, M6 and M7 within the high-pass corner of Ca and Ra = 1/gma. MGS is Gma's bias current (Gmb) and MGK takes the same current back out of D1.
- **Dynamic biasing.** Ccc and Rcc form a high-pass from VSENSE to the gate of MF (Gmf), which draws extra current from the push mirror's diode PD when VOUT rises. MFP returns MF's steady current to PD, so the push current is unchanged in steady state.
- **Slew-rate enhancement.** Cx and Rx couple VSENSE into the gate of MX (Gmx). When VOUT drops, MX turns on and M24 and M25 pull PG down. In steady state MX carries 61 nA and M25 about 0.15 uA. At these sizes it takes only 6 to 10 mV off the undershoot of a 0 to 10 mA step at 0 pF, and the load-step rows miss (see `reports/ldo_schematic.md`).
- **Load adaptation.** MR is a small replica of the pass device with its gate on PG. Its current, which follows the load, raises the tail reference through MA1 and MA2 (4.2 uA of tail at no load, 10.8 uA at 10 mA) and steals the minimum-load reference through MA3.
- **Minimum load.** MS sinks about 25 uA from VOUT at no load, mirrored from IBIAS through MBS and MSD, so that the pass device never runs below it. This sets gmP at no load and with it the output pole with 50 pF. MA3 takes the reference away as the load rises, and at 10 mA the sink is off, which leaves that current to the amplifier's larger tail within the 50 uA budget.
- **Divider.** Two `res_high_po` strings of 250 um by 0.35 um, about 230 kohm each.
- **Bias.** MB1 takes the 1 uA IBIAS and the mirrors MB2 to MB4, MPB and MBS copy it.

Two choices differ from the plan. Cm goes from PG to VOUT, not to VSENSE, because a capacitor from the pass gate back to VSENSE closes a loop through the amplifier that does not pass through the VOUT to VSENSE join. With that loop, the loop-gain probe read 78 degrees on a circuit that oscillated in a transient run (see R18 in `doc/design_review.rst`). The divider is `res_high_po` rather than `res_xhigh_po`, because the kit models the body of `res_xhigh_po` as a voltage-dependent expression on which ngspice settled on operating points that break Kirchhoff's current law by milliamps in 14 of 16 dc sweeps (R19).

## Devices

Sizes come from `amesize netlist designs/ldo_10ma.toml --table`, currents from `python scripts/ldo_op.py` (tt, 27 C, VIN 1.6 V), both on the working tree of this change over commit 0148d95. Fingers are `m=` on the kit device. The pass device is 12 rows of 52 fingers of 5 um at L 1 um (3120 um), from `amesize size --estimate`.

| Device | Role | Model | W (um) | L (um) | Fingers | Set by | 0 mA (uA) | 10 mA (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias input diode, takes IBIAS | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1 | 1 |
| MB2 | bias mirror into the PMOS bias diode | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MB3 | PMOS bias diode (PB) | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MB4 | fixed part of the tail reference | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.03 |
| MTD | tail reference diode (PT) | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.05 | 2.771 |
| MT | first-stage tail current source | pfet_01v8_lvt | 4 | 4 | 4 | hand | 4.17 | 10.84 |
| MR | load replica of the pass device (gate on PG) | pfet_01v8_lvt | 1 | 2 | 1 | hand | 0.0078 | 1.695 |
| MA1 | replica current diode (REP) | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.00781 | 1.695 |
| MA2 | load-adaptive part of the tail reference | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.00931 | 1.741 |
| M1 | input pair, VREF side | pfet_01v8_lvt | 10 | 2 | 8 | hand | 2.1 | 4.975 |
| M2 | input pair, feedback side | pfet_01v8_lvt | 10 | 2 | 8 | hand | 2.07 | 5.862 |
| M3 | load diode, push side | nfet_01v8_lvt | 5 | 4 | 3 | hand | 2.22 | 5.089 |
| M4 | load diode, pull side | nfet_01v8_lvt | 5 | 4 | 3 | hand | 2.07 | 5.862 |
| M5 | push mirror, NMOS leg | nfet_01v8_lvt | 5 | 4 | 1 | hand | 0.805 | 1.794 |
| M6 | push mirror diode, referred to VIN (PD) | pfet_01v8_lvt | 5 | 1 | 4 | hand | 0.816 | 1.804 |
| M7 | push device onto the pass gate | pfet_01v8_lvt | 5 | 1 | 24 | hand | 4.71 | 12.12 |
| M8 | pull device onto the pass gate | nfet_01v8_lvt | 5 | 4 | 6 | hand | 4.56 | 11.99 |
| pass | pass device | ldo_pass | 5 | 1 | 624 | hand | 27.1 | 1e+04 |
| R1 | divider, upper string | res_high_po_0p35 | 0.35 | 250 |  | hand |  |  |
| R2 | divider, lower string | res_high_po_0p35 | 0.35 | 250 |  | hand |  |  |
| MBS | minimum-load reference source | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.06 | 1.067 |
| MSD | minimum-load reference diode (NS) | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.05 | 2.8e-06 |
| MA3 | steals the minimum-load reference as the load rises | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.00828 | 1.067 |
| MS | minimum-load sink on VOUT | nfet_01v8_lvt | 4 | 4 | 22 | hand | 24.7 | 8.514e-05 |
| CM | Miller capacitor Cm, pass gate to VOUT | cap_mim_m3_1 | 86.6 | 86.6 |  | hand |  |  |
| CA | active-feedback capacitor Ca | cap_mim_m3_1 | 30 | 30 |  | hand |  |  |
| MGS | bias of the common-gate Gma (Gmb) | pfet_01v8_lvt | 2 | 4 | 1 | hand | 0.563 | 0.5631 |
| MGA | common-gate transconductor Gma | pfet_01v8_lvt | 2 | 1 | 2 | hand | 0.563 | 0.5631 |
| MGK | returns the Gma bias current from D1 | nfet_01v8_lvt | 2 | 4 | 1 | hand | 0.446 | 0.449 |
| MPB | gate bias of Gma, source | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.06 | 1.056 |
| MPC | gate bias of Gma, diode (PC) | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.06 | 1.056 |
| CC | dynamic-biasing capacitor Ccc | cap_mim_m3_1 | 20 | 20 |  | hand |  |  |
| RCC | dynamic-biasing resistor Rcc | res_xhigh_po_0p35 | 0.35 | 400 |  | hand |  |  |
| MF | dynamic-biasing transconductor Gmf into the push mirror | nfet_01v8_lvt | 2 | 8 | 1 | hand | 0.267 | 0.2654 |
| MFP | returns the Gmf bias current into PD | pfet_01v8_lvt | 2 | 8 | 1 | hand | 0.255 | 0.2556 |
| CX | slew-rate enhancement coupling capacitor | cap_mim_m3_1 | 15 | 15 |  | hand |  |  |
| RX | slew-rate enhancement bias resistor | res_xhigh_po_0p35 | 0.35 | 400 |  | hand |  |  |
| MX | slew-rate enhancement sensor Gmx | pfet_01v8_lvt | 0.42 | 8 | 1 | hand | 0.0611 | 0.06105 |
| M24 | slew-rate enhancement mirror diode (SN) | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.0611 | 0.06106 |
| M25 | slew-rate enhancement pull-down on the pass gate | nfet_01v8_lvt | 2 | 2 | 2 | hand | 0.151 | 0.1353 |

The MIM capacitors come to Cm 15 pF, Ca 1.8 pF, Ccc 0.8 pF and Cx 0.45 pF, at about 2 fF/um2. Rcc and Rx are `res_xhigh_po` strings of 400 um, about 2.3 Mohm each. They carry no DC current, so the voltage dependence of the model does not disturb the operating point.

## Operating point

At tt, VIN 1.6 V (same run as above):

| Node | 0 mA (V) | 10 mA (V) |
|---|---|---|
| VOUT | 1.202 | 1.180 |
| FB | 0.601 | 0.590 |
| TAIL | 1.151 | 1.192 |
| D1 | 0.476 | 0.524 |
| D2 | 0.473 | 0.534 |
| PD | 1.196 | 1.150 |
| PG | 1.279 | 0.791 |
| REP | 0.321 | 0.561 |
| NS | 0.511 | 0.056 |
| X | 1.083 | 1.084 |
| PC | 0.511 | 0.511 |
| F | 0.508 | 0.508 |
| SN | 0.397 | 0.397 |
| quiescent current (uA) | 42.9 | 36.6 |

The quiescent current includes the 1 uA of IBIAS, which the benches draw from VIN.

## Device names in the dissertation

The topology follows *A Capacitor-Free Low Dropout Regulator for Low Power System-on-Chip Applications*, chapter 3 (its Figure 3.13 and Table 3.4). Its figures are missing from our text copy, so this mapping was made from the text of sections 3.2 and 3.3 and the table alone.

| Dissertation | Ours | Note |
|---|---|---|
| MP | pass | 3000 um at L 0.4 um there, 3120 um at L 1 um here |
| M0 | MT | tail |
| M1, M2 | M1, M2 | input pair |
| M3, M4 | M3, M4 | loads |
| M8 (push, driven by Vb8 from the dynamic biasing) | M7 | push onto the pass gate, referred to VIN |
| M7 (pull, driven by Vb7 from the active feedback) | M8 | pull onto the pass gate |
| Ca with M5, M6 and M9 to M14 | CA, MGA, MGS, MGK, MPB, MPC | here Ca drives the push side, through the common-gate Gma into D1 |
| Ccc, Rcc with M15 to M17 | CC, RCC, MF, MFP | here Gmf draws on the push mirror's diode |
| M18 to M25 | CX, RX, MX, M24, M25 | here the slew-rate sensor has a coupling capacitor of its own rather than sharing Ccc |
| M26 to M29, RT1, RT2 (adaptive bias from VG) | MR, MA1, MA2, MA3 | here the pass-gate replica adapts the tail and the minimum load, not Ra |
| M15 (IREF) and its copies | MB1 to MB4, MPB, MBS | bias |
| Rf1, Rf2 | R1, R2 | divider, 1:1 here |
| none | MBS, MSD, MS | minimum-load sink |
| M30 to M32 | none | their role is not described in the text |
