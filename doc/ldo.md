# The regulator

The regulator holds VOUT at 1.2 V from VIN 1.4 to 1.8 V for loads of 0 to 10 mA and 0 to 50 pF, with no output capacitor of its own. Its schematic `cells/ldo.spice` is written by `amesize netlist` from `designs/ldo_10ma.toml`, and every size in it is a first size set by hand until the sizing stage replaces it, except the pass device, which `amesize size --estimate` sizes.

## How it works

The error amplifier has two gain stages, after *A Capacitor-Free Low Dropout Regulator for Low Power System-on-Chip Applications*, section 3.2.

- **First stage.** A PMOS input pair (M1, M2) compares VREF (0.6 V) with FB, the midpoint of a 1:1 divider on VSENSE. Its tail MT is mirrored from IBIAS through MTD, whose drain TR is held at the tail's own voltage by MTR, a copy of an input device with its gate on VREF. MTD then works at the VSD of MT, so the tail keeps its current where it has little headroom (ss_cold, VIN 1.4 V, section "Tail headroom" of `reports/ldo_schematic.md`). Its loads are the NMOS mirror M3, M4: M3 is the diode at D1, and M4's drain V1 is the stage's output, compensated to VSS by C1.
- **Second stage, class AB.** M8 pulls the pass gate PG from V1. M7 pushes it from VIN, with its current set by D1 through M5 and the diode M6, which is referred to VIN. When VOUT rises, M2 carries less and M1 more: V1 falls and M8 pulls less, D1 rises and M7 pushes more, so PG moves toward VIN and the pass device conducts less. The class-AB current of M7 and M8 rises a little from no load to 10 mA (table of devices below).
- **Miller capacitor.** Cm goes from PG to VOUT (R18 in `doc/design_review.rst`).
- **Active feedback.** Ca couples VSENSE into X, the source of the common-gate PMOS Gma (MGA), whose drain is D1. A change of VOUT within the high-pass corner of Ca and Ra = 1/gma moves D1, and with it both the push side (M5, M6, M7) and, through the mirror M4, V1 and the pull side. MGS (10 by 10 um, for matching) gives Gma a fixed bias current (the dissertation's Gmb, which follows the load there; here it does not yet, see `reports/ldo_schematic.md`). MGV puts the same current into V1 through MGC, a common-gate copy of MGA, so that both sides of the mirror take the same current and MGS and MGV see the same drain voltage as VIN moves. MPB and the diode MPC set the gate PC of MGA and MGC.
- **Dynamic biasing.** Ccc and Rcc form a high-pass from VSENSE to the gate of MF (Gmf), which draws extra current from the push mirror's diode PD when VOUT rises. MFP returns MF's steady current to PD, so the push current is unchanged in steady state.
- **Slew-rate enhancement, both sides.** CX couples VSENSE into SX, the gate of the pull side's sensor MX (Gmx), and RX, a 2000 um `res_xhigh_po` string, holds SX at BX, the gate of the diode MXD, which is four times MX's size and carries a current copied from IBIAS by MXB. At rest MX so carries under half of the current that the sink M24 can take, and SN stays near VSS. When VOUT drops by a few tens of millivolts, MX outgrows M24, and its excess current runs into the small diode MD25 and is mirrored by M25 (38 times its W/L) onto the pass gate, through the current limit M25L. The push side is the mirror image: CXN, RXN and the NMOS diode MXND, fed from PB by MXNB, bias the sensor MXN against the source MSP, which holds SP near VIN at rest. When VOUT rises, MXN outgrows MSP, and its excess current is drawn from the small PMOS diode MD26 and mirrored by M26 (76 times its W/L) onto the pass gate, through the current limit M26L. The diode keeps SP at a low impedance, so the push follows the sensor's excess current in proportion. Without it, SP would integrate that current, and once the switch is active the path from VOUT through MXN, M26 and the pass device has the gain to oscillate (R38 in `doc/design_review.rst`). MOC, a wide NMOS with its gate on SXN, takes the excess current off VOUT while the pass device turns off. At rest these branches draw most of their current in MOC (`reports/gate_charge.md` gives every corner).
- **Minimum load.** MS sinks a current from VOUT at no load, mirrored from IBIAS through MBS and MSD, so that the pass device never runs below it. MR, a small replica of the pass device with its gate on PG, takes the sink's reference away through MA1 and MA3 as the load rises, and at 10 mA the sink is off. CSN couples VSENSE onto the sink's gate NS, so that the sink eases during an undershoot and grows during an overshoot; it also adds output conductance at high frequency, which raises the no-load phase margin.
- **Divider.** Two `res_high_po_0p69` strings of 493 um by 0.69 um, about 230 kohm each. The wider strings halve the divider's share of the output offset (try T5 in `reports/ldo_schematic.md`).
- **Bias.** MB1 takes the 1 uA IBIAS, and MB2 to MB4, MTD, MPB and MBS copy it.

Two choices differ from the architecture. Cm goes from PG to VOUT, not to VSENSE, because a capacitor from the pass gate back to VSENSE closes a loop through the amplifier that does not pass through the VOUT to VSENSE join. With that loop, the loop-gain probe read a good margin on a circuit that oscillated in a transient run (R18). The divider is `res_high_po` rather than `res_xhigh_po`, because the kit models the body of `res_xhigh_po` as a voltage-dependent expression on which ngspice settled on operating points that break Kirchhoff's current law by milliamps (R19).

## Devices

Sizes are those of `designs/ldo_10ma.toml`, as `amesize netlist designs/ldo_10ma.toml --table` prints them, and currents come from `python scripts/ldo_op.py` (tt, 27 C, VIN 1.6 V) at commit 1af43b8. Fingers are `m=` on the kit device, with the kit's `mult=` set to the same count so that its mismatch treats them as that many devices. The pass device is 12 rows of 30 fingers of 5 um at L 0.75 um (1800 um), from `amesize size --estimate`.

| Device | Role | Model | W (um) | L (um) | Fingers | Set by | 0 mA (uA) | 10 mA (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MB1 | bias input diode, takes IBIAS | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1 | 1 |
| MB2 | bias mirror into the PMOS bias diode | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MB3 | PMOS bias diode (PB) | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MB4 | tail reference current | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MTD | tail reference (PT), its drain held at the tail's voltage by MTR | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.04 | 1.044 |
| MTR | replica of an input device, gate on VREF: closes MTD's diode loop with its drain at the tail's voltage | pfet_01v8_lvt | 10 | 2 | 8 | hand | 1.04 | 1.044 |
| MT | first-stage tail current source | pfet_01v8_lvt | 4 | 4 | 2 | hand | 2.09 | 2.089 |
| MR | load replica of the pass device (gate on PG) | pfet_01v8_lvt | 1 | 2 | 1 | hand | 0.00832 | 2.118 |
| MA1 | replica current diode (REP) | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.00832 | 2.118 |
| M1 | input pair, VREF side | pfet_01v8_lvt | 10 | 2 | 8 | hand | 1.04 | 1.043 |
| M2 | input pair, feedback side | pfet_01v8_lvt | 10 | 2 | 8 | hand | 1.04 | 1.046 |
| M3 | first-stage load diode (D1) | nfet_01v8_lvt | 5 | 4 | 3 | hand | 1.93 | 1.924 |
| M4 | first-stage load, mirror of M3; its drain V1 is the first stage's output | nfet_01v8_lvt | 5 | 4 | 3 | hand | 1.93 | 1.928 |
| M5 | second stage: push mirror, NMOS leg, gate on D1 | nfet_01v8_lvt | 5 | 4 | 1 | hand | 0.702 | 0.7016 |
| M6 | push mirror diode, referred to VIN (PD) | pfet_01v8_lvt | 5 | 1 | 4 | hand | 0.714 | 0.7135 |
| M7 | push device onto the pass gate | pfet_01v8_lvt | 5 | 1 | 24 | hand | 4.14 | 5.11 |
| M8 | second stage: pull device onto the pass gate, gate on the first stage's output | nfet_01v8_lvt | 5 | 4 | 6 | hand | 4.14 | 5.113 |
| C1 | first-stage compensation capacitor C1, V1 to VSS | cap_mim_m3_1 | 120 | 120 |  | hand |  |  |
| pass | pass device | ldo_pass | 5 | 0.75 | 360 | tool | 29.2 | 1e+04 |
| R1 | divider, upper string | res_high_po_0p69 | 0.69 | 493 |  | hand |  |  |
| R2 | divider, lower string | res_high_po_0p69 | 0.69 | 493 |  | hand |  |  |
| MBS | minimum-load reference source | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.06 | 1.067 |
| MSD | minimum-load reference diode (NS) | nfet_01v8_lvt | 4 | 4 | 1 | hand | 1.05 | 1.81e-06 |
| MA3 | steals the minimum-load reference as the load rises | nfet_01v8_lvt | 2 | 2 | 1 | hand | 0.00882 | 1.067 |
| MS | minimum-load sink on VOUT | nfet_01v8_lvt | 4 | 4 | 22 | hand | 24.7 | 5.826e-05 |
| CM | Miller capacitor Cm, pass gate to VOUT | cap_mim_m3_1 | 63.2 | 63.2 |  | hand |  |  |
| CA | active-feedback capacitor Ca | cap_mim_m3_1 | 34 | 34 |  | hand |  |  |
| MGS | bias of the common-gate Gma (Gmb) | pfet_01v8_lvt | 10 | 10 | 1 | hand | 0.881 | 0.8815 |
| MGA | common-gate transconductor Gma | pfet_01v8_lvt | 4 | 0.5 | 4 | hand | 0.882 | 0.8816 |
| MGV | matches the fixed part of the Gma bias on the V1 side of the first-stage mirror | pfet_01v8_lvt | 10 | 10 | 1 | hand | 0.881 | 0.8815 |
| MGC | common-gate copy of Gma on the V1 side: holds MGV's drain where MGS's is, so both follow VIN alike | pfet_01v8_lvt | 4 | 0.5 | 4 | hand | 0.882 | 0.8816 |
| MPB | gate bias of Gma, source | pfet_01v8_lvt | 4 | 4 | 1 | hand | 1.06 | 1.058 |
| MPC | gate bias of Gma, diode (PC) | nfet_01v8_lvt | 4 | 1 | 4 | hand | 1.06 | 1.058 |
| CC | dynamic-biasing capacitor Ccc | cap_mim_m3_1 | 20 | 20 |  | hand |  |  |
| RCC | dynamic-biasing resistor Rcc | res_xhigh_po_0p35 | 0.35 | 400 |  | hand |  |  |
| MF | dynamic-biasing transconductor Gmf into the push mirror | nfet_01v8_lvt | 2 | 8 | 1 | hand | 0.267 | 0.2668 |
| MFP | returns the Gmf bias current into PD | pfet_01v8_lvt | 2 | 8 | 1 | hand | 0.255 | 0.2549 |
| CSN | couples VSENSE onto the minimum-load sink's gate NS | cap_mim_m3_1 | 40 | 40 |  | hand |  |  |
| CX | pull-side enhancement: couples VSENSE onto the sensor's gate SX | cap_mim_m3_1 | 20 | 20 |  | hand |  |  |
| RX | pull-side enhancement: holds SX at the bias diode's BX, about 9 us with CX | res_xhigh_po_0p35 | 0.35 | 2000 |  | hand |  |  |
| MXB | pull-side enhancement: feeds the bias diode MXD from IBIAS | nfet_01v8_lvt | 0.42 | 2 | 1 | hand | 0.142 | 0.1417 |
| MXD | pull-side enhancement: bias diode (BX), four times the sensor | pfet_01v8_lvt | 4 | 1 | 8 | hand | 0.142 | 0.1417 |
| MX | pull-side enhancement sensor, gate coupled to VSENSE through CX | pfet_01v8_lvt | 4 | 1 | 2 | hand | 0.0593 | 0.05931 |
| M24 | pull-side enhancement: sink on SN, which holds SN low until MX outgrows it | nfet_01v8_lvt | 0.42 | 2 | 1 | hand | 0.0593 | 0.05932 |
| MD25 | pull-side enhancement: diode on SN, mirrors MX's current beyond the sink into M25 | nfet_01v8_lvt | 0.42 | 1 | 1 | hand | 2.21e-07 | 2.214e-07 |
| M25 | pull-side enhancement: mirror of MD25 onto the pass gate, through M25L | nfet_01v8_lvt | 4 | 0.5 | 2 | hand | 1.12e-05 | 1.118e-05 |
| M25L | pull-side enhancement: current limit, gate on IBIAS | nfet_01v8_lvt | 10 | 0.5 | 4 | hand | 1.39e-05 | 1.385e-05 |
| CXN | push-side enhancement: couples VSENSE onto the sensor's gate SXN | cap_mim_m3_1 | 50 | 50 |  | hand |  |  |
| RXN | push-side enhancement: holds SXN at the bias diode's BXN | res_xhigh_po_0p35 | 0.35 | 2000 |  | hand |  |  |
| MXNB | push-side enhancement: feeds the bias diode MXND from PB | pfet_01v8_lvt | 0.42 | 2 | 1 | hand | 0.288 | 0.2878 |
| MXND | push-side enhancement: bias diode (BXN), four times the sensor | nfet_01v8_lvt | 4 | 1 | 8 | hand | 0.288 | 0.2878 |
| MXN | push-side enhancement sensor, gate coupled to VSENSE through CXN | nfet_01v8_lvt | 4 | 1 | 2 | hand | 0.109 | 0.1087 |
| MSP | push-side enhancement: source on SP, holds SP high until MXN outgrows it | pfet_01v8_lvt | 0.42 | 2 | 1 | hand | 0.109 | 0.1087 |
| MD26 | push-side enhancement: diode on SP, mirrors MXN's current beyond the source into M26 | pfet_01v8_lvt | 0.42 | 1 | 1 | hand | 9.71e-06 | 9.713e-06 |
| M26 | push-side enhancement: mirror of MD26 onto the pass gate, through M26L | pfet_01v8_lvt | 4 | 0.5 | 4 | hand | 0.00269 | 0.003214 |
| M26L | push-side enhancement: current limit, gate on PB | pfet_01v8_lvt | 10 | 0.5 | 2 | hand | 0.00269 | 0.003217 |
| MOC | overshoot sink on VOUT, gate on the push sensor's coupled node SXN | nfet_01v8_lvt | 4 | 1 | 40 | hand | 1.97 | 1.966 |

The MIM capacitors come to C1 29 pF, Cm 8.0 pF, Ca 2.3 pF, Ccc 0.8 pF, Cx 0.8 pF, Cxn 5.0 pF and Csn 3.2 pF, at about 2 fF/um2. Rcc is a `res_xhigh_po` string of 400 um, about 2.3 Mohm, and Rx and Rxn strings of 2000 um, about 11.5 Mohm each. They carry no DC current, so the voltage dependence of the model does not disturb the operating point.

## Operating point

At tt, VIN 1.6 V (same run as above):

| Node | 0 mA (V) | 10 mA (V) |
|---|---|---|
| VOUT | 1.200 | 1.199 |
| FB | 0.600 | 0.600 |
| TAIL | 1.120 | 1.120 |
| TR | 1.124 | 1.124 |
| D1 | 0.469 | 0.469 |
| V1 | 0.468 | 0.482 |
| PD | 1.204 | 1.204 |
| PG | 1.275 | 0.748 |
| REP | 0.323 | 0.577 |
| NS | 0.511 | 0.045 |
| X | 0.880 | 0.880 |
| XV | 0.880 | 0.881 |
| PC | 0.418 | 0.418 |
| F | 0.508 | 0.508 |
| SN | 0.029 | 0.029 |
| quiescent current (uA) | 44.0 | 22.4 |

The quiescent current includes the 1 uA of IBIAS, which the benches draw from VIN.

## Device names in the dissertation

The topology follows *A Capacitor-Free Low Dropout Regulator for Low Power System-on-Chip Applications*, chapter 3 (its Figure 3.13 and Table 3.4). Its figures are missing from our text copy, so this mapping was made from the text of sections 3.2 and 3.3 and the table alone.

| Dissertation | Ours | Note |
|---|---|---|
| MP | pass | 3000 um at L 0.4 um there |
| M0 | MT | tail; MTD and MTR, its reference, are ours |
| M1, M2 | M1, M2 | input pair |
| M3, M4 | M3, M4 | first-stage loads; V1 is the first stage's output |
| C1 | C1 | first-stage compensation to ground |
| M8 (push, driven by Vb8 from the dynamic biasing) | M7, with M5 and M6 | push onto the pass gate, referred to VIN |
| M7 (pull, driven by Vb7 from the active feedback) | M8 | pull onto the pass gate, from V1 |
| Cm | CM | pass gate to VOUT here (R18) |
| Ca, Gma (common gate), Gmb and their bias among M5, M6 and M9 to M14 | CA, MGA, MGS, MPB, MPC, with MGV and MGC | Ca drives D1 through the common-gate Gma; Gmb is a fixed current here |
| Ccc, Rcc, Gmf among M15 to M17 | CC, RCC, MF, MFP | here Gmf draws on the push mirror's diode |
| Gmx and M18 to M25 | CX, RX, MXB, MXD, MX, M24, MD25, M25, M25L | here the pull side's sensor has a coupling capacitor of its own rather than sharing Ccc, and a dead zone set by its bias diode |
| none | CXN, RXN, MXNB, MXND, MXN, MSP, M26, M26L, MOC, CSN | the push side's enhancement, the overshoot sink and the sink's coupling, which the text of section 3.3 does not draw |
| M26 to M29, RT1, RT2 (adaptive bias from VG) | MR, MA1, MA3 | here the pass-gate replica adapts only the minimum load |
| M15 (IREF) and its copies | MB1 to MB4, MTD, MTR, MPB, MBS | bias |
| Rf1, Rf2 | R1, R2 | divider, 1:1 here |
| none | MBS, MSD, MS | minimum-load sink |
| M30 to M32 | none | their role is not described in the text |
