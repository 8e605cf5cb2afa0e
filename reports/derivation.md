# Derivation at three worked points

Made by `amesize derive designs/ldo_10ma.toml --points designs/derive_points.toml --report reports/derivation.md` at 650a605, with ngspice-45 and sympy 1.14.0, pass device at tt, VIN 1.6 V.

The regulator's small-signal network (`amesize/derive/network.py`, described in `doc/derivation.md`) is solved in sympy and evaluated at the three points below. The pass device's figures come from ngspice operating points of the record's pass array at tt, VOUT 1.2 V. The amplifier's figures are the points file's first values (`designs/derive_points.toml`), not a sized amplifier, so the margins below describe these values and not the regulator in `cells/ldo.spice`.

## Points

| Quantity | Unit | heavy | medium | light |
|---|---|---|---|---|
| Pass current | mA | 10 | 1 | 0.027 |
| Load class (section 3.2) | | heavy | medium | light |
| Pass gate | V | 0.7478 | 1.052 | 1.279 |
| gm1 (first stage transconductance) | S | 10 u | 10 u | 10 u |
| r1 (first stage output resistance) | ohm | 5000 k | 5000 k | 5000 k |
| c1 (first stage output capacitance to ground, compensation included) | F | 10 p | 10 p | 10 p |
| vin_share1 (share of 1/r1 that returns to VIN) |  | 0 | 0 | 0 |
| gm2 (second stage transconductance onto the pass gate) | S | 15 u | 15 u | 15 u |
| r2 (second stage output resistance at the pass gate) | ohm | 4000 k | 4000 k | 4000 k |
| c2 (second stage's own capacitance at the pass gate, to ground) | F | 200 f | 200 f | 200 f |
| vin_share2 (share of 1/r2 that returns to VIN (the push side)) |  | 0.5 | 0.5 | 0.5 |
| gmp (pass device transconductance) | S | 48.49 m | 11.8 m | 527.1 u |
| gdsp (pass device output conductance) | S | 6.183 m | 409.6 u | 20.92 u |
| cgsp (pass device gate to source (VIN) capacitance) | F | 7.348 p | 3.137 p | 428.7 f |
| cgdp (pass device gate to drain (VOUT) capacitance) | F | 33.47 f | 2.46 f | 0.2544 f |
| cm (Miller capacitor, pass gate to VOUT) | F | 4 p | 4 p | 4 p |
| cout (capacitance on VOUT, load included) | F | 52 p | 52 p | 52 p |
| gsink (output conductance of the minimum-load sink) | S | 50 n | 100 n | 200 n |
| rf1 (divider, VSENSE to the feedback node) | ohm | 100 k | 100 k | 100 k |
| rf2 (divider, feedback node to ground) | ohm | 100 k | 100 k | 100 k |
| ca (active-feedback capacitor, VSENSE to the source of Gma) | F | 1 p | 1 p | 1 p |
| gma (active-feedback transconductance, Ra = 1/gma) | S | 3 u | 10 u | 30 u |
| adaptive (share of the pass gate voltage on the gate of Gma (equation 3.1), 0 for Figure 3.6) |  | 0 | 0 | 0 |
| ccc (dynamic-biasing capacitor, VSENSE to the Rcc node) | F | 500 f | 500 f | 500 f |
| rcc (dynamic-biasing resistor, to ground) | ohm | 3000 k | 3000 k | 3000 k |
| gmf (dynamic-biasing transconductance onto the pass gate) | S | 30 u | 30 u | 30 u |

## Phase margin: the join against the dissertation's break

The return ratio T is taken at the VOUT to VSENSE join by double injection, as the loop bench does. The dissertation's loop is its A(s) (equation 3.5) times the divider ratio, broken at the first stage's input with Ca, Cm and Ccc closed. Both are read by the loop bench's phase-margin function.

| Point | T at the join | Dissertation's A(s) | T with Gma's gate on the pass gate (equation 3.3) |
|---|---|---|---|
| heavy | 92.4 deg at 8.65e+05 Hz | 34.9 deg at 6.52e+04 Hz | 92.5 deg at 8.67e+05 Hz |
| medium | 88.5 deg at 1.15e+06 Hz | 35.7 deg at 6.58e+04 Hz | 88.5 deg at 1.15e+06 Hz |
| light | 56.8 deg at 9.66e+05 Hz | 35.4 deg at 6.58e+04 Hz | 57.7 deg at 9.64e+05 Hz |

## Closed loop and supply

Closed-loop poles in Hz, smallest first, each pair once. The plan's target for the damping of every pair is 0.35. The last two columns move the second stage's output resistance wholly to VIN and wholly to ground, which leaves A(s) as it is (VIN is AC ground there) and moves VOUT/VIN.

| Point | Closed-loop poles (Hz) | Least damping | VOUT/VIN at 10 kHz | VOUT/VIN at 1 MHz | At 10 kHz with r2 returned to VIN | To ground |
|---|---|---|---|---|---|---|
| heavy | -1.99e+04 ± 5.8e+04j, -5.18e+05, -9.08e+05, -6.63e+07 | 0.325 (under target) | -49.0 dB | -2.3 dB | -49.8 dB | -47.7 dB |
| medium | -2.04e+04 ± 5.82e+04j, -1.42e+06 ± 2.74e+05j, -1.91e+07 | 0.331 (under target) | -51.1 dB | -3.2 dB | -52.0 dB | -49.3 dB |
| light | -2.04e+04 ± 5.83e+04j, -7.04e+05 ± 1.13e+06j, -4.92e+06 | 0.330 (under target) | -51.2 dB | -0.7 dB | -52.1 dB | -49.3 dB |

## The dissertation's approximations against the exact roots

For each point: the exact poles and zeros of A(s) in Hz, the ratios behind the dissertation's assumptions, its approximations of the point's load class next to the exact root nearest to each (on a log scale, same half plane), and its coefficients b1 to b5 against those of the exact denominator normalised to its constant term, with the exact coefficient's three largest terms at the point. The terms are in the lumped form written out below the points.

### heavy (heavy load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -40.1 |
| first non-dominant pole | -7.73e+03 |
| second non-dominant pole | -5.13e+05 |
| third non-dominant pole | -9.46e+05 |
| fourth non-dominant pole | -6.63e+07 |
| zero 1 | -1.06e+05 |
| zero 2 | -4.77e+05 |
| zero 3 | 1.91e+09 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 0.00213 |
| Ra Ca against Rcc Ccc | 0.222 |
| R2 C2' against Rout Cout | 1.86e+04 |
| R2 C2' against Rcc Ccc | 104 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 7.84 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 2.351e+04 | 2.349e+04 | 1.001 |
| z1 | (3.7) | -4.77e+05 Hz | -4.77e+05 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.22) | -1.02e+03 Hz | -7.73e+03 Hz | 0.131 |
| p1 | (3.23) | 4.97e+07 Hz | -6.63e+07 Hz | 0.750, other half plane |
| p2 | (3.24) | 4.04e+04 Hz | -7.73e+03 Hz | 5.227, other half plane |
| gmP/(Cm + CgdP) | none | 1.91e+09 Hz | 1.91e+09 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.002508 | 0.003986 | 0.629 | `Rout*ca*gm2*gmp*r1*r2` 59%, `Rout*ccc*gmf*gmp*r2*rcc` 35%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 5.224e-10 | 8.357e-08 | 0.006 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 84%, `Rout*c1*cm*gmp*r1*r2` 8%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 7.875e-17 | 3.947e-14 | 0.002 | `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 60%, `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 24%, `c1*ccc*cgsp*r1*r2*rcc` 6% |
| b4 | (3.13) | 3.916e-21 | 4.355e-21 | 0.899 | `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 72%, `c1*ca*ccc*cgsp*r1*r2*rcc/gma` 17%, `c1*ca*ccc*cm*r1*r2*rcc/gma` 9% |
| b5 | (3.14) | 3.29e-29 | 1.022e-29 | 3.218 | `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 60%, `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 33%, `Rout*c1*ca*ccc*cgsp*cm*r1*r2*rcc/gma` 5% |

### medium (medium load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -11.2 |
| first non-dominant pole | -7.74e+03 |
| second non-dominant pole | -1.44e+06 ± 2.81e+05j |
| third non-dominant pole | -1.91e+07 |
| zero 1 | -1.06e+05 |
| zero 2 | -1.59e+06 |
| zero 3 | 4.69e+08 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 0.000213 |
| Ra Ca against Rcc Ccc | 0.0667 |
| R2 C2' against Rout Cout | 3.74e+03 |
| R2 C2' against Rcc Ccc | 313 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 28.5 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 8.536e+04 | 8.469e+04 | 1.008 |
| z1 | (3.7) | -1.59e+06 Hz | -1.59e+06 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.31) | -17.7 Hz | -11.2 Hz | 1.574 |
| p1 | (3.32) | -4.97e+08 Hz | -1.91e+07 Hz | 26.104 |
| p2 | (3.33) | -271 Hz | -11.2 Hz | 24.114 |
| gmP/(Cm + CgdP) | none | 4.69e+08 Hz | 4.69e+08 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.009005 | 0.01419 | 0.634 | `Rout*ca*gm2*gmp*r1*r2` 60%, `Rout*ccc*gmf*gmp*r2*rcc` 36%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 5.591e-10 | 2.945e-07 | 0.002 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 87%, `Rout*c1*cm*gmp*r1*r2` 8%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 7.622e-17 | 6.46e-14 | 0.001 | `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 53%, `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 40%, `Rout*c1*ca*cm*gmp*r1*r2/gma` 4% |
| b4 | (3.13) | 3.526e-21 | 3.94e-21 | 0.895 | `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 87%, `Rout*c1*ccc*cm*cout*r1*r2*rcc` 4%, `c1*ca*ccc*cm*r1*r2*rcc/gma` 3% |
| b5 | (3.14) | 4.41e-28 | 2.857e-29 | 15.432 | `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 53%, `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 41%, `Rout*c1*ca*ccc*cgsp*cm*r1*r2*rcc/gma` 3% |

### light (light load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -15.8 |
| first non-dominant pole | -7.74e+03 |
| second non-dominant pole | -7.21e+05 ± 1.14e+06j |
| third non-dominant pole | -4.92e+06 |
| zero 1 | -1.06e+05 |
| zero 2 | -4.77e+06 |
| zero 3 | 2.1e+07 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 0.000102 |
| Ra Ca against Rcc Ccc | 0.0222 |
| R2 C2' against Rout Cout | 163 |
| R2 C2' against Rcc Ccc | 217 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 20.2 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 6.054e+04 | 6.03e+04 | 1.004 |
| z1 | (3.7) | -4.77e+06 Hz | -4.77e+06 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.40) | -24.9 Hz | -15.8 Hz | 1.577 |
| p1 | (3.41) | -1.03e+09 Hz | -4.92e+06 Hz | 209.434 |
| p2 | (3.42) | -8.24 Hz | -15.8 Hz | 0.521 |
| gmP/(Cm + CgdP) | none | 2.1e+07 Hz | 2.1e+07 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.006379 | 0.01008 | 0.633 | `Rout*ca*gm2*gmp*r1*r2` 60%, `Rout*ccc*gmf*gmp*r2*rcc` 36%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 1.319e-10 | 2.086e-07 | 0.001 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 87%, `Rout*c1*cm*gmp*r1*r2` 8%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 3.787e-17 | 3.294e-14 | 0.001 | `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 74%, `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 18%, `Rout*c1*cm*cout*r1*r2` 5% |
| b4 | (3.13) | 8.459e-22 | 3.724e-21 | 0.227 | `Rout*c1*ccc*cm*cout*r1*r2*rcc` 64%, `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 22%, `Rout*c1*ccc*cgsp*cout*r1*r2*rcc` 7% |
| b5 | (3.14) | 1.62e-27 | 9.312e-29 | 17.393 | `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 86%, `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 9%, `Rout*c1*c2*ca*ccc*cout*r1*r2*rcc/gma` 4% |

## Where the exact A(s) departs from equations 3.5 to 3.14

The exact b1 over the constant term, with Rout the output resistance of equation 3.64, is `c1*r1` + `c2*r2` + `Rout*ca` + `ca/gma` + `Rout*ca*gm2*gmp*r1*r2` + `Rout*ccc` + `ccc*rcc` + `Rout*ccc*gmf*gmp*r2*rcc` + `Rout*cgdp` + `Rout*cgdp*gmp*r2` + `cgdp*r2` + `cgsp*r2` + `Rout*cm` + `Rout*cm*gmp*r2` + `cm*r2` + `Rout*cout` + `adaptive*ca*gm2*r1*r2`.

- Equation 3.10 keeps three of these terms. The others are dropped under the dissertation's assumptions (Ca, Cm and Ccc much larger than C1 and C2, every stage's gain much larger than 1), and the first two assumptions tables above show how far each point is from them. The first values here put a 10 pF compensation capacitor on the first stage's output, so R1 C1 is not small, and the ratios of b2 to b5 show it.
- The dynamic-biasing path adds `ccc*gmf*gmp*r2*rcc*Rout` to b1. Equation 3.11 has the same product times Ra Ca in b2. Both are dimensionally sound, so this is either another assumption about where Gmf drives or a slip in the text; the text lacks Figure 3.2, which would tell.
- Equation 3.9 takes C2' with the Miller factor gmP Rout, where the exact b1 has R2 (Cm + CgdP)(1 + gmP Rout); the difference matters where gmP Rout is small, at heavy load (the stage gains row above).
- The exact A(s) has a third zero in the right half plane near gmP/(Cm + CgdP), the feedforward through Cm and CgdP, which equation 3.5 leaves out.
- Equations 3.20, 3.29 and 3.38 write (1 + s/p1)(1 + s/p2) in their second lines against (1 + s/-p1)(1 + s/-p2) in their first. With p1 and p2 negative the second line puts both poles in the right half plane, so it is a sign slip in the text. The sentence after equation 3.20 names a z3 that appears in no equation.
- Equations 3.23 and 3.24 hold only while Ra Ca is larger than R2 C2'. Where it is smaller, p1 comes out positive, which the tables above show as a pole in the right half plane that the exact A(s) does not have.

## Large-signal relations of section 3.3 and the mirror ratios

Each equation as printed, the dimensions of its sides in ampere, volt and second, and the assumption it rests on. The tool uses only the sound working forms listed in `doc/derivation.md`. The mirror-ratio product from equation 3.66 is k1·b = `C2'*GBW*I_REF*lambda/(R_out*g_m15**2*g_mP)`.

| Equation | Dimensions | Assumption |
|---|---|---|
| (3.43) | consistent | M8 in saturation, square law; mu_p*Cox read as kp |
| (3.44) | consistent | M7 in saturation, square law; mu_n*Cox read as kn |
| (3.45) | V vs A^2 V^-1 | M5, M6 in saturation with I5 = I6, linearised; Cox*sqrt(mu_p*mu_n) read as sqrt(kp*kn) |
| (3.46) | V vs A^2 V^-3/2 | as 3.45 for M16, M17 with I16 = I17; dVout under the root as printed |
| (3.47) | A vs mixed sum (1 + A^2 V^-5/2) | 3.43 with 3.46 through mirrors k1 and b; mu*Cox read as kp, kn |
| (3.48) | A vs mixed sum (1 + A^2 V^-5/2) | 3.44 with 3.45 through mirrors k1 and b; mu*Cox read as kn, kp |
| (3.49) | A vs mixed sum (A + A^3/2 V^-1) | 3.47 regrouped in transconductances |
| (3.50) | A vs mixed sum (A + A^3/2 V^-1) | 3.48 regrouped in transconductances; mu_p/mu_n read as kp/kn |
| (3.51) | consistent | SRE device M25 in triode, drain at VG; the 1/2 as printed |
| (3.52) | consistent | M24 in saturation, mirrored k1*k2 from M18, square law |
| (3.53) | V vs A^2 V^-1 | M22 in saturation, linearised; Cox*sqrt(mu_p*mu_n) read as sqrt(kp*kn) |
| (3.54) | A vs A^3 V^-5/2 | 3.53 in 3.52; mu*Cox read as kp, kn |
| (3.55) | A vs A^3 V^-2 | 3.54 regrouped in transconductances |
| (3.56) | V vs V vs A^2 V^-1 | M23 in triode, a resistor R_ON23 carrying dI24 |
| (3.57) | consistent | M23 in deep triode, V_OV23 = V_REF - V_THn; Delta R_ON23 read as R_ON23 |
| (3.58) | s vs s vs A^-2 V^2 s | M25 gate slewed to turn-on by dI24 alone |
| (3.59) | A vs A^2 V^-1 | MP in saturation, small gate step |
| (3.60) | consistent | load step met by Cout alone for the loop response time |
| (3.61) | consistent | 3.60 with pull and SRE currents through R2 at the MP gate |
| (3.62) | consistent | 3.60 with the push current through R2 at the MP gate |
| (3.65) | consistent | one-pole loop, GBW equals the unity-gain frequency; A_op_dom read as A_o times the magnitude of p_dom |
| (3.66) | consistent | 3.65 solved for k1*b |
| (3.67) | 1 vs A^-4/3 V^4/3 | 3.49 solved for k1 with k1*b known from 3.66; mu_n/mu_p read as kn/kp |
| (3.68) | A vs mixed sum (V + A^3 V^-2) | 3.51 with the swing of 3.56; mu_p/mu_n read as kp/kn |
| (3.69) | s vs A^-2 V^2 s | 3.58 with the drive of 3.68; mu_p/mu_n read as kp/kn |
