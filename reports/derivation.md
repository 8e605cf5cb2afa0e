# Derivation at three worked points

Made by `amesize derive designs/ldo_10ma.toml --points designs/derive_points.toml --report reports/derivation.md` at 19be64d, with ngspice-45 and sympy 1.14.0, pass device at tt, VIN 1.6 V.

The regulator's small-signal network (`amesize/derive/network.py`, described in `doc/derivation.md`) is solved in sympy and evaluated at the three points below. The pass device's figures come from ngspice operating points of the record's pass array at tt, VOUT 1.2 V. The amplifier's figures are the points file's first values (`designs/derive_points.toml`), not a sized amplifier, so the margins below describe these values and not the regulator in `cells/ldo.spice`.

## Points

| Quantity | Unit | heavy | medium | light |
|---|---|---|---|---|
| Pass current | mA | 10 | 1 | 0.027 |
| Load class (section 3.2) | | heavy | medium | light |
| Pass gate | V | 0.7896 | 1.062 | 1.279 |
| gm1 (first stage transconductance) | S | 10 u | 10 u | 10 u |
| r1 (first stage output resistance) | ohm | 5000 k | 5000 k | 5000 k |
| c1 (first stage output capacitance to ground, compensation included) | F | 10 p | 10 p | 10 p |
| vin_share1 (share of 1/r1 that returns to VIN) |  | 0 | 0 | 0 |
| gm2 (second stage transconductance onto the pass gate) | S | 15 u | 15 u | 15 u |
| r2 (second stage output resistance at the pass gate) | ohm | 4000 k | 4000 k | 4000 k |
| c2 (second stage's own capacitance at the pass gate, to ground) | F | 200 f | 200 f | 200 f |
| vin_share2 (share of 1/r2 that returns to VIN (the push side)) |  | 0.5 | 0.5 | 0.5 |
| gmp (pass device transconductance) | S | 55.82 m | 12.71 m | 538.4 u |
| gdsp (pass device output conductance) | S | 4.473 m | 294.4 u | 14.74 u |
| cgsp (pass device gate to source (VIN) capacitance) | F | 16.25 p | 6.52 p | 932.4 f |
| cgdp (pass device gate to drain (VOUT) capacitance) | F | 53.17 f | 4.876 f | 0.554 f |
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
| heavy | 92.1 deg at 8.36e+05 Hz | 34.7 deg at 6.5e+04 Hz | 92.2 deg at 8.38e+05 Hz |
| medium | 87.3 deg at 1.14e+06 Hz | 35.6 deg at 6.58e+04 Hz | 87.3 deg at 1.15e+06 Hz |
| light | 54.8 deg at 9.5e+05 Hz | 35.4 deg at 6.59e+04 Hz | 55.7 deg at 9.47e+05 Hz |

## Closed loop and supply

Closed-loop poles in Hz, smallest first, each pair once. The plan's target for the damping of every pair is 0.35. The last two columns move the second stage's output resistance wholly to VIN and wholly to ground, which leaves A(s) as it is (VIN is AC ground there) and moves VOUT/VIN.

| Point | Closed-loop poles (Hz) | Least damping | VOUT/VIN at 10 kHz | VOUT/VIN at 1 MHz | At 10 kHz with r2 returned to VIN | To ground |
|---|---|---|---|---|---|---|
| heavy | -1.98e+04 ± 5.8e+04j, -5.2e+05, -8.83e+05, -4.38e+07 | 0.324 (under target) | -48.9 dB | -2.1 dB | -49.5 dB | -47.7 dB |
| medium | -2.04e+04 ± 5.82e+04j, -1.44e+06 ± 2.97e+05j, -1.35e+07 | 0.331 (under target) | -51.1 dB | -3.2 dB | -52.0 dB | -49.3 dB |
| light | -2.04e+04 ± 5.83e+04j, -6.43e+05 ± 1.1e+06j, -4.91e+06 | 0.330 (under target) | -51.3 dB | -0.5 dB | -52.2 dB | -49.4 dB |

## The dissertation's approximations against the exact roots

For each point: the exact poles and zeros of A(s) in Hz, the ratios behind the dissertation's assumptions, its approximations of the point's load class next to the exact root nearest to each (on a log scale, same half plane), and its coefficients b1 to b5 against those of the exact denominator normalised to its constant term, with the exact coefficient's three largest terms at the point. The terms are in the lumped form written out below the points.

### heavy (heavy load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -25.3 |
| first non-dominant pole | -7.69e+03 |
| second non-dominant pole | -5.14e+05 |
| third non-dominant pole | -9.21e+05 |
| fourth non-dominant pole | -4.38e+07 |
| zero 1 | -1.06e+05 |
| zero 2 | -4.77e+05 |
| zero 3 | 2.19e+09 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 0.00124 |
| Ra Ca against Rcc Ccc | 0.222 |
| R2 C2' against Rout Cout | 2.31e+04 |
| R2 C2' against Rcc Ccc | 179 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 12.5 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 3.74e+04 | 3.734e+04 | 1.002 |
| z1 | (3.7) | -4.77e+05 Hz | -4.77e+05 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.22) | -594 Hz | -7.69e+03 Hz | 0.077 |
| p1 | (3.23) | 8.52e+07 Hz | -4.38e+07 Hz | 1.944, other half plane |
| p2 | (3.24) | 1.71e+04 Hz | -7.69e+03 Hz | 2.219, other half plane |
| gmP/(Cm + CgdP) | none | 2.19e+09 Hz | 2.19e+09 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.004009 | 0.00632 | 0.634 | `Rout*ca*gm2*gmp*r1*r2` 59%, `Rout*ccc*gmf*gmp*r2*rcc` 36%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 8.374e-10 | 1.334e-07 | 0.006 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 84%, `Rout*c1*cm*gmp*r1*r2` 7%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 1.35e-16 | 6.366e-14 | 0.002 | `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 59%, `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 24%, `c1*ccc*cgsp*r1*r2*rcc` 8% |
| b4 | (3.13) | 6.7e-21 | 7.196e-21 | 0.931 | `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 69%, `c1*ca*ccc*cgsp*r1*r2*rcc/gma` 23%, `c1*ca*ccc*cm*r1*r2*rcc/gma` 6% |
| b5 | (3.14) | 7.779e-29 | 2.53e-29 | 3.075 | `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 75%, `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 18%, `Rout*c1*ca*ccc*cgsp*cm*r1*r2*rcc/gma` 6% |

### medium (medium load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -7.53 |
| first non-dominant pole | -7.74e+03 |
| second non-dominant pole | -1.46e+06 ± 3.02e+05j |
| third non-dominant pole | -1.35e+07 |
| zero 1 | -1.06e+05 |
| zero 2 | -1.59e+06 |
| zero 3 | 5.05e+08 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 0.000141 |
| Ra Ca against Rcc Ccc | 0.0667 |
| R2 C2' against Rout Cout | 4.07e+03 |
| R2 C2' against Rcc Ccc | 471 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 42.4 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 1.273e+05 | 1.251e+05 | 1.018 |
| z1 | (3.7) | -1.59e+06 Hz | -1.59e+06 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.31) | -11.8 Hz | -7.53 Hz | 1.572 |
| p1 | (3.32) | -7.5e+08 Hz | -1.35e+07 Hz | 55.468 |
| p2 | (3.33) | -130 Hz | -7.53 Hz | 17.222 |
| gmP/(Cm + CgdP) | none | 5.05e+08 Hz | 5.05e+08 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.01344 | 0.02115 | 0.636 | `Rout*ca*gm2*gmp*r1*r2` 60%, `Rout*ccc*gmf*gmp*r2*rcc` 36%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 8.348e-10 | 4.393e-07 | 0.002 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 87%, `Rout*c1*cm*gmp*r1*r2` 8%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 1.183e-16 | 9.646e-14 | 0.001 | `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 53%, `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 40%, `Rout*c1*ca*cm*gmp*r1*r2/gma` 4% |
| b4 | (3.13) | 5.32e-21 | 6.048e-21 | 0.880 | `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 84%, `Rout*c1*ccc*cgsp*cout*r1*r2*rcc` 6%, `Rout*c1*ccc*cm*cout*r1*r2*rcc` 3% |
| b5 | (3.14) | 9.204e-28 | 5.855e-29 | 15.720 | `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 58%, `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 36%, `Rout*c1*ca*ccc*cgsp*cm*r1*r2*rcc/gma` 4% |

### light (light load)

| Root | Exact (Hz) |
|---|---|
| dominant pole | -11.8 |
| first non-dominant pole | -7.73e+03 |
| second non-dominant pole | -6.6e+05 ± 1.11e+06j |
| third non-dominant pole | -4.91e+06 |
| zero 1 | -1.06e+05 |
| zero 2 | -4.77e+06 |
| zero 3 | 2.14e+07 |

| Assumption | Ratio at this point |
|---|---|
| Ca, Cm, Ccc much larger than C1, C2 | 0.05 |
| Ra Ca against R2 C2' | 7.63e-05 |
| Ra Ca against Rcc Ccc | 0.0222 |
| R2 C2' against Rout Cout | 167 |
| R2 C2' against Rcc Ccc | 291 |
| Stage gains gm1 R1, gm2 R2, gmP Rout, each much larger than 1 | 50, 60, 27 |

| Quantity | Equation | Dissertation | Exact | Ratio |
|---|---|---|---|---|
| A0 | (3.6) | 8.102e+04 | 8.044e+04 | 1.007 |
| z1 | (3.7) | -4.77e+06 Hz | -4.77e+06 Hz | 1.000 |
| z2 | (3.8) | -1.06e+05 Hz | -1.06e+05 Hz | 1.000 |
| p_dom | (3.40) | -18.6 Hz | -11.8 Hz | 1.575 |
| p1 | (3.41) | -1.38e+09 Hz | -4.91e+06 Hz | 281.458 |
| p2 | (3.42) | -4.69 Hz | -11.8 Hz | 0.396 |
| gmP/(Cm + CgdP) | none | 2.14e+07 Hz | 2.14e+07 Hz | 1.000 |

| Coefficient | Equation | Dissertation | Exact | Ratio | Largest exact terms |
|---|---|---|---|---|---|
| b1 | (3.10) | 0.008538 | 0.01347 | 0.634 | `Rout*ca*gm2*gmp*r1*r2` 60%, `Rout*ccc*gmf*gmp*r2*rcc` 36%, `Rout*cm*gmp*r2` 3% |
| b2 | (3.11) | 1.766e-10 | 2.789e-07 | 0.001 | `Rout*c1*ccc*gmf*gmp*r1*r2*rcc` 87%, `Rout*c1*cm*gmp*r1*r2` 8%, `Rout*ca*ccc*gm2*gmp*r1*r2*rcc` 4% |
| b3 | (3.12) | 5.98e-17 | 4.404e-14 | 0.001 | `Rout*c1*ccc*cm*gmp*r1*r2*rcc` 74%, `Rout*c1*ca*ccc*gmf*gmp*r1*r2*rcc/gma` 18%, `Rout*c1*cm*cout*r1*r2` 5% |
| b4 | (3.13) | 1.149e-21 | 5.335e-21 | 0.215 | `Rout*c1*ccc*cm*cout*r1*r2*rcc` 59%, `Rout*c1*ca*ccc*cm*gmp*r1*r2*rcc/gma` 20%, `Rout*c1*ccc*cgsp*cout*r1*r2*rcc` 14% |
| b5 | (3.14) | 2.847e-27 | 1.361e-28 | 20.914 | `Rout*c1*ca*ccc*cm*cout*r1*r2*rcc/gma` 77%, `Rout*c1*ca*ccc*cgsp*cout*r1*r2*rcc/gma` 18%, `Rout*c1*c2*ca*ccc*cout*r1*r2*rcc/gma` 4% |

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
