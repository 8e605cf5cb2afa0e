Design review
=============

Before any part was built, the plan (*amesize architecture*) went through a design review. The table below gives each of its findings (R1 to R8), the fix it put into the plan and the test or run that answers it, or says open and names the part that will bring that test. So far the repository holds the laygo2 template for SKY130, the pass device array ``ldo_pass`` (drawn, extracted with ``parasitics = "rc"`` in sign-off) and the regulator's schematic ``ldo`` with its dc, loop, psrr, tran and dropout benches. The regulator is not drawn yet, so sign-off holds its rows to the schematic.

Findings
--------

The figures in the failing cases are those given in *Design review of the plan* under each finding, which came from short ngspice runs and hand working.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R1
     - The tool predicted another loop than the probe measures
     - The dissertation's A(s) breaks the loop at the amplifier input with the Cm, Ca and Ccc loops closed, while the probe at the VOUT to VSENSE join opens them all. On one linear design at 0 mA and 50 pF the amplifier input read 99 degrees and the join 16 degrees.
     - High
     - The tool derives the return ratio at the join by double injection, sizes and predicts on it, and holds every closed-loop pole pair to a damping of at least 0.35. A(s) is kept for the report only.
     - In part. On the bench side the loop bench probes the VOUT to VSENSE join by double injection, and its measurement is checked in ``tests/test_measure_loop.py`` (Tian's formula derived on a general two-port, a linear network loaded on both sides of the break, and a swapped injection that must read wrong). Building the regulator showed that a capacitor from the pass gate to VSENSE closes a loop outside the join (R18), so Cm now goes to VOUT. The derivation (``amesize derive``, ``doc/derivation.md``) now takes T at the join by the same double injection and formula, and its linear-netlist test holds T, VOUT/VIN and A(s) against the same network in ngspice within 0.1 dB and 1 degree from 1 Hz to 1 GHz, with a swapped gmP and a halved Ca that must both fail (``tests/test_derive_network.py``). At the report's three worked points (``reports/derivation.md``, with the pass array of 1800 um at L 0.75 um) the join reads 92.4, 88.5 and 56.8 degrees and the dissertation's break 34.9, 35.7 and 35.4 degrees, so the two loops differ there too. The loop prediction part holds the prediction against this bench.
   * - R2
     - Leakage ignored finger width and the pfet body
     - The LVT models are binned in width. At ff, 100 C and L 1 um the pfet leaks 1.5 nA/um in 7 um fingers and 6.6 nA/um in 1 um fingers, so a pass device fitted at 7 um and drawn in 1.65 um fingers leaks 7.4 uA instead of 2.7 uA and VOUT rises at no load.
     - High
     - Characterisation and fit are keyed by finger width, the pfet body steps from its source to VIN, points with body current above 1% of drain current are rejected, and the no-load rule is checked at the drawn width at VSG 60 mV. The specification gains ff_hot_rhigh.
     - In part. ``amesize size --estimate`` runs the drawn 5 um finger at ff_hot_rhigh and VSD 0.6 V. Since R17 the rule is taken at the smallest VSG the push side reaches rather than at 60 mV: with the two-stage amplifier the 1800 um array at L 0.75 um carries 7.14 uA at VSG 0 and 7.49 uA at the 2.5 mV the push side reaches, under the 27 uA allowed, and a figure at or above it is refused. The fit is keyed by finger width and corner, its pfet body steps from 0 to 1.0 V above the source, and points with body current over 1% are left out (``tests/faults/body_below_source.patch`` plants the wrong body sense and every conducting point is then rejected). With the operating points of ``tests/test_device_fit_kit.py`` and ``models/lvt_fit.json`` of commit eb3689d, a pfet fitted at 7 um fingers and scaled to 1 um predicts 1.42 nA against 6.63 nA from ngspice at ff_hot_rhigh, VSG 0, VSD 0.6 V, and the comparison fails as it must. The fit of the drawn 5 um finger gives 9.88 and 30.7 nA at VSG 0 and 60 mV against 10.07 and 30.96 nA from ngspice. The dc row at ff_hot_rhigh comes with the regulator as a whole.
   * - R3
     - The quiescent budget could not hold both phase margin and PSRR
     - At ss_cold, VIN 1.4 V, 0 mA and 50 pF a 200 kohm divider leaves the pass device 4.4 uA and 108 uS, so the output pole stays below about 340 kHz and the loop gain at 10 kHz supports only about -31 dB against the -40 dB row.
     - High
     - The no-load pass current is sized, with a floor set by a minimum-load sink mirrored from IBIAS (about 16 uA of a 44 uA budget). No-load gmP is a constraint at every corner, the push side is referred to VIN, and the targets become 50 degrees and -43 dB.
     - In part, on the schematic (``signoff run signoff/ldo.toml`` on the schematic of the two-stage amplifier, working tree over commit 0e2d1c3, ``reports/ldo_schematic.md``). At ss_cold, VIN 1.4 V, 0 mA and 50 pF the regulator holds 1.1993 to 1.2001 V over the dc sweep, draws 39.3 uA, has a phase margin of 63.7 degrees and a PSRR at 10 kHz of -40.3 dB, which meets -40 dB by 0.3 dB (the one-stage amplifier read -26.8 dB there). The minimum-load sink carries about 25 uA at no load. The sizing part brings the unit check of no-load gmP and the -43 dB target.
   * - R4
     - The load-step estimate had no meaning at 0 pF
     - The dissertation's peak deviation divides by Cout, so at 0 pF it is infinite, or fifty times the 50 pF value on the block's own few picofarads. With no load capacitor the 200 mV budget is spent 6 to 10 ns into the 1 us ramp.
     - High
     - A charge-balance model of the ramp with push, pull and enhancement currents and their response times, at 0 and 50 pF, with a short tran run on each finalist. NaN or infinity is an error.
     - In part, on the bench side. The tran bench (``benches/tran.sp``) ran at ss_cold and ss_hot, VIN 1.4 V and 0 pF on the schematic (``signoff run signoff/ldo.toml``, working tree over commit 3e37a05, ``reports/ldo_schematic.md``). The undershoot is 280.9 and 417.9 mV, and the row misses. With the slew-rate enhancement disabled in a copy (gate of M25 tied to VSS) the same runs read 286.9 and 427.7 mV, so the enhancement as drawn holds only 6 to 10 mV. With the two-stage amplifier the same two runs read 270.5 and 414.7 mV (``signoff run signoff/ldo.toml`` on the schematic of the two-stage amplifier, working tree over commit 0e2d1c3, ``reports/ldo_schematic.md``). At 0 pF the lowest output comes 185 to 353 ns into the ramp, not 6 to 10 ns, because the pass gate follows VOUT through Cm. With the slew-rate enhancement of R21 they read 194.1 and 262.2 mV, and the lowest output comes 57 to 105 ns into the ramp at every corner (same run as R21). The sizing part brings the charge-balance estimate and its unit test at 0 pF, and the estimate is then held against these runs.
   * - R5
     - Sign-off never extracted the wiring resistance
     - The default extraction is capacitance only, so even the contacts of the pass device (about 0.34 ohm a side, 7 mV at 10 mA) reach no row. A block with 185 mV of device dropout and 3 ohm of wiring reads 185 mV but drops 215 mV.
     - Medium
     - The regulator is extracted with ``parasitics = "rc"``, and the extracted VIN to VOUT resistance is recorded against 2 ohm.
     - In part. ``ldo_pass`` is extracted with "rc" in sign-off, and ``make wiring`` reads its extracted netlist from the VIN pin to the sources and from the drains to the VOUT pin against the 2 ohm budget: for the 12 rows of 30 fingers at L 0.75 um 0.383 and 0.389 ohm, 7.7 mV at 10 mA (working tree over commit 0e2d1c3, ``reports/wiring_ldo_pass.md``). The reading is held against one met3 strap's sheet resistance times its squares, and a planted fault with one contact per source and drain column reads 6.81 ohm and fails. The dropout bench reads 102.1 mV at sf_hot on the schematic. Its run on the "c" and "rc" extractions at sf_hot, whose difference must match 10 mA times the extracted resistance, waits for the regulator's layout.
   * - R6
     - A wrapped phase could pass an unstable loop
     - T = 1e4/((1+s/2π·100)(1+s/2π·300k)(1+s/2π·400k)) crosses at 411 kHz with a phase of -189.6 degrees, a margin of -9.6 degrees, yet 180 plus the wrapped phase reads 350 degrees and passes.
     - Medium
     - The phase is unwrapped from DC with a stated sign convention, the margin is the smallest over all crossings, and a loop with no crossing fails.
     - Answered on the bench side. The loop measurement's unit cases pass (``tests/test_measure_loop.py``): this three-pole loop reads -9.65 degrees at 411 kHz, a conditionally stable loop gives its least margin with the crossings in either order, and a loop with no crossing fails. A crossing where \|T\| falls through 1 with a leading phase now fails too (R18). The derivation reads its margins with the same function, and ``tests/test_derive_report.py`` runs the three-pole loop from a sympy expression with the frequencies in either order (-9.6 degrees at 411 kHz) and a loop with no crossing, which raises an error. The half-Ca fault comes after sizing.
   * - R7
     - PSRR had no model
     - A(s) treats VIN as AC ground. Moving the return of the second stage's output resistance from VIN to VSS leaves A(s) unchanged but moves VOUT/VIN at 10 kHz from -48.9 to -37.1 dB.
     - Medium
     - VIN is a source in the node equations, and the tool derives and sizes to VOUT/VIN.
     - In part, on the schematic (``signoff run signoff/ldo.toml`` on the schematic of the two-stage amplifier, working tree over commit 0e2d1c3, ``reports/ldo_schematic.md``): PSRR at 10 kHz is -42.1 dB at ss_hot, VIN 1.4 V, 10 mA and 50 pF, and -59.5 dB at ff_hot, VIN 1.8 V and 0 mA, both within -40 dB (the one-stage amplifier read -27.5 and -30.0 dB). The derivation now has VIN as a source in its node equations, with each stage's output resistance returned partly to VIN, and its VOUT/VIN matches the same network in ngspice within 0.1 dB and 1 degree. Moving R2's return from VIN to ground leaves A(s) unchanged and moves VOUT/VIN at 10 kHz by 2.1 to 2.8 dB at the report's worked points (``reports/derivation.md``), and by 4.8 dB on the test case of ``tests/test_derive_network.py``, which must move it by more than 3 dB.
   * - R8
     - The CI time budget did not close
     - About 330 ngspice runs, each loading the kit's library for 4.7 to 6.6 s, take 15 minutes on two cores before any analysis, and sign-off came to 34 to 54 minutes against 40.
     - Medium
     - The dll row runs at three corners with a short form of one beat of its two clocks, the tran stop time comes from measured settling, and a timed sign-off run pinned to two cores after the first regulator layout sets each bench's short form.
     - In part. The CI steps' times on two cores are in the run-time table of ``doc/benches.md``, with the commit and command that made them. The dc and dropout benches start each sweep point from the one before (the warm start in ``doc/benches.md``), characterisation reads the kit's models written out, and characterisation, fitting and the unit tests use every core. The timed sign-off run of the first regulator layout is open until the regulator is laid out as a whole.

Cases from a second review of the plan
--------------------------------------

These four cases (R9 to R12 of the review) were found by reading the plan against the specification, and nothing was simulated for them. We repeated the arithmetic of each case, and the Numbers column says whether its figures hold. None of the parts they touch is built yet, so each case is a rule in that part's description and is held by a row of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 22 18

   * - Case
     - What fails
     - Rule for the part
     - Numbers
     - State
   * - 1
     - The check of passives against transistors runs only the shortest bench of each block, which for the regulator is the dc bench, and its figures do not depend on Cm, Ca or Ccc. In the eight corners ss always comes with high capacitors, so slow transistors with low capacitors are never sized for or signed off, and such a part can miss 45 degrees or 200 mV while every row passes.
     - The loop and tran benches run at the capacitor crossings (ss with low capacitors, ff with high) at -40 and 100 C and at VIN 1.4 and 1.8 V, and each miss is listed as ``unbuilt:crossings:CASE``.
     - Hold. Both ss corners carry high capacitors. ff_hot_rhigh already puts ff against high capacitors, but only at 100 C and VIN 1.8 V.
     - Not built yet, listed as pending under ``unbuilt:crossings``.
   * - 2
     - The dll bench feeds VIN from an ideal 1.6 V source, although every other bench feeds the block from {vdd}, so the ss_cold corner of the row never sees 1.4 V. One aggressor pulse takes 14 pC from the 200 pF decoupling, a dip of about 70 mV. From 1.6 V that leaves about 330 mV across the pass device, from 1.4 V only 130 mV, where supply rejection is much weaker.
     - The dll bench feeds the 1 ohm and 2 nH from {vdd}, so each of its three corners runs at the end of the VIN range it names.
     - Hold for the charge on the capacitor alone (0.5 × 20 mA × 1.4 ns = 14 pC, 70 mV, 330 and 130 mV). The 1 ohm and 2 nH return part of the charge within the pulse, so the real dip is smaller, but the low-supply end stays much the tighter one.
     - Not built yet, listed as pending under ``unbuilt:bench:dll_aggressor``.
   * - 3
     - To first order the delay change is the supply ripple averaged over the time an edge takes through the line. Locked to 50 MHz the line takes 20 ns, 1.94 periods of the 97 MHz aggressor, and the average keeps only 3% of the ripple. A half-period lock (10 ns, 0.97 periods) also keeps 3%, while logic at 73 MHz would keep 22% at 20 ns. The plan sets no line delay, so the result depends on the VCTRL the bench happens to use.
     - In each corner VCTRL is set so that the quiet line has its lock delay, a second aggressor frequency away from the null (73 MHz) is run as well, and the row reports the larger shift. The second frequency doubles the dll runs, which the timed sign-off run of R8 must allow for.
     - Hold. The magnitude of ``sin(πx)/(πx)`` is 3.07% at x = 1.94, 3.09% at x = 0.97 and 21.6% at x = 1.46 (20 ns at 73 MHz).
     - Not built yet, listed as pending under ``unbuilt:bench:dll_aggressor``.
   * - 4
     - Phase margin is sized and signed off only at 0 and 50 pF. Between them the crossing moves from about 1 MHz to about 10 MHz and the margin follows the phase curve, which can dip between the Ca lead and the Ccc/Cm lead, so the lowest margin can lie at a load capacitance that no bench runs.
     - The sizing grid adds 5 and 15 pF, and the loop bench runs at 5 and 15 pF once in every corner before the corners close, with each miss listed.
     - Nothing to recompute. The 1 MHz end agrees with the plan's no-load unity-gain frequency with 50 pF, and the 10 MHz end is the case's own estimate.
     - Not built yet, listed as pending under ``unbuilt:sizing`` for the grid, and under ``ldo:spec:phase_margin_between`` (held by ``ldo:spec:*``) with the loop bench for the runs at 5 and 15 pF.

Findings R9 to R19
------------------

R9 to R12 are the four cases above, R13 to R15 came from a reading of the bench definitions with short ngspice runs, and R16 and R17 from a feasibility run of a simple two-stage regulator around the first pass array. R18 and R19 were found while this schematic was built. The runs named are those of ``reports/ldo_schematic.md`` (``signoff run signoff/ldo.toml`` on the schematic of the two-stage amplifier, working tree over commit 0e2d1c3, ``reports/ldo_schematic.md``); the one-stage amplifier's figures, over commit 0148d95, are given beside them where they moved.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R9
     - Slow transistors never met low capacitors
     - Every ss corner carries high resistors and capacitors, and the crossing run used the dc bench alone, which does not see Cm, Ca or Ccc.
     - Medium
     - The crossing run includes the loop and tran benches at ss with low passives and ff with high, at both temperatures and both VIN ends. A miss becomes a corner of our own.
     - Open, listed as ``unbuilt:crossings``.
   * - R10
     - The dll bench never ran at VIN 1.4 V
     - The bench fed VIN from a fixed 1.6 V, so its ss_cold corner saw 330 mV across the pass device after a 70 mV dip instead of 130 mV.
     - Medium
     - The 1 ohm and 2 nH are fed from {vdd}.
     - Open, listed as ``unbuilt:bench:dll_aggressor``.
   * - R11
     - The 97 MHz aggressor almost cancels over a locked line
     - A 20 ns line spans 1.94 aggressor periods and keeps 3% of the ripple, against 22% for logic at 73 MHz.
     - Medium
     - VCTRL is set to the 20 ns lock delay in each corner, a second aggressor runs at 73 MHz, and the larger shift is reported.
     - Open, listed as ``unbuilt:bench:dll_aggressor``.
   * - R12
     - Phase margin can be lowest between 0 and 50 pF
     - With no load the crossing moves about a decade as cload falls, and a dip between the Ca lead and the Ccc and Cm leads passes both ends.
     - High
     - The phase-margin rows at 0 and 10 mA run at 0, 5, 15 and 50 pF, and so does the sizing grid.
     - Answered on the schematic. The loop bench ran at 0, 5, 15 and 50 pF at every corner and load of the rows. With the two-stage amplifier the least margins are 53.2 degrees at no load (ff_cold, VIN 1.8 V, 50 pF) and 74.8 degrees at 10 mA (ff_hot, VIN 1.4 V, 50 pF), and the least of each row lies at 50 pF (one stage: 52.0 and 73.4 degrees). The sizing grid is open with ``unbuilt:sizing``.
   * - R13
     - The load-step window could open after the peak
     - A loop with damping 0.35 at 5.5 MHz and 50 pF drops 223 mV 98 ns into a 1 us ramp, while a window opened at the ramp's end reads 180 mV.
     - High
     - Each window opens at the start of its ramp, and a unit case with that response must read 223 mV.
     - Answered on the bench side. Both windows of the tran bench open at the start of their ramp (``amesize/measure/tran.py``). The unit case in ``tests/test_measure_tran.py`` runs the bench on a stand-in with 1 ohm and 17 uH in parallel with 833 ohm and 50 pF, and reads 222.90 mV at 98.77 ns into the ramp against 222.88 mV at 97.96 ns from the closed-form response, while the output at the ramp's end is 179.58 mV. On the regulator's schematic the lowest output comes 169 to 417 ns into the rising ramp at every corner with the two-stage amplifier, and came 185 to 353 ns into it with one stage (``reports/ldo_schematic.md``). With the slew-rate enhancement of R21 it comes 57 to 105 ns into it, where the 2 ns step of the bench still takes 28 or more points before the lowest output.
   * - R14
     - Mismatch was drawn only at tt
     - A 40 um2 PMOS pair over a 20 um2 NMOS mirror has about 10 mV of offset sigma at VOUT, so at ff_hot_rhigh about 5% of parts exceed 1.236 V while every tt row passes.
     - Medium
     - The lock gains vout_min_3sigma and vout_max_3sigma, 20 samples at every corner.
     - Answered on the schematic, and met with the two-stage amplifier. After the change for the first stage's accuracy (working tree over commit de26f82, ``reports/ldo_schematic.md``) mean less three sigma is 1.1867 V at fs_cold and mean plus three sigma 1.2118 V at ss_cold, both at VIN 1.4 V, and the output sigma at tt is 4.19 mV, with 3.14 mV from the first-stage loads and 2.01 mV from the input pair (``reports/mismatch_groups.md``). Until that change the netlists gave the kit's ``mult=`` no finger count, so the kit drew the fingers of each device as one and the sigma read 9.58 mV; with the two-stage amplifier as first drawn the rows read 1.1730 and 1.2265 V. With one stage the sigma of VOUT was about 10 mV at every corner, as the review expected, and the rows missed (1.1304 V at ff_hot, VIN 1.4 V, and 1.2536 V at ff_hot_rhigh, VIN 1.8 V).
   * - R15
     - Phase margin at 100 uA and 1 mA only at 0 and 50 pF
     - The crossing moves from about 7 to 66 MHz at 100 uA and from 36 to 360 MHz at 1 mA as cload falls from 50 to 0 pF, so a dip between the ends passes.
     - Medium
     - phase_margin_between also runs at 5 and 15 pF.
     - Answered on the schematic: 74.6 degrees at the least, at ff_cold, VIN 1.8 V, 100 uA and 50 pF, over 128 points (one stage: 74.0 degrees).
   * - R16
     - PSRR at VIN 1.4 V and 10 mA with a pass device sized for dropout
     - With its gate at 0.26 V at ss_cold and sf_hot the pass device is in triode and the amplifier's pull-down has no headroom, and PSRR at 10 kHz stayed between -23 and -28 dB.
     - High
     - The pass device is sized so that its gate at VIN 1.4 V, 10 mA and the worst corner stays above the pull-down's limit, and PSRR at VIN 1.4 V and 10 mA is the binding case of the sizing.
     - Answered on the schematic. For the two-stage amplifier ``amesize size --estimate`` sizes the pass device for a gate of at least 0.35 V at every corner with VIN 1.4 V, over three times the saturation voltage of the pull device M8: 12 rows of 30 fingers of 5 um at L 0.75 um, 0.353 V at ss_cold, and ``ldo_pass`` passes DRC, LVS and extraction at that size. PSRR at 10 kHz, VIN 1.4 V and 10 mA is -44.5 dB at sf_hot, -44.7 dB at ss_cold and -42.1 dB at ss_hot, and the DC loop gain at ss_cold, VIN 1.4 V and 10 mA is 61.0 dB. With one stage and 12 rows of 52 fingers at L 1 um they were -27.5, -29.8 and -27.5 dB.
   * - R17
     - The no-load rule assumed a pull-up the amplifier cannot reach
     - At ff and 100 C an OTA could not pull the pass gate closer than 93 mV to VIN, the pass device leaked more than the sink drew, and VOUT rose to 1.258 V.
     - Medium
     - The no-load rule is checked at the smallest VSG that the push side reaches, taken from the schematic.
     - Answered on the schematic. ``amesize size --estimate`` runs the regulator at ff_hot_rhigh, VIN 1.8 V and no load with VREF at 0 V, so that the amplifier drives the gate as far toward VIN as it can: the two-stage amplifier's push side reaches 2.5 mV, where the 1800 um array carries 7.49 uA, under the 27 uA it allows (the minimum-load sink and the divider at no load). The highest VOUT at VIN 1.8 V and 0 mA is 1.2008 V at ff_hot and at ff_hot_rhigh, within 1.236 V (one stage: 1.2287 and 1.2298 V).
   * - R18
     - A capacitor from the pass gate to VSENSE closes a loop outside the join
     - The plan put Cm from the pass gate to VSENSE. With the probe in place, PG drives VSENSE through Cm and VSENSE drives PG through the divider and the amplifier, a positive loop that does not pass through the join. The probe's return ratio then has a right-half-plane pole. On our first schematic its phase rose from 0 to +102 degrees at the crossing, the measurement read 78 degrees, and a transient run at tt, VIN 1.4 V, no load and 50 pF oscillated between 1.16 and 1.40 V.
     - High
     - Cm goes from the pass gate to VOUT, a local loop around the pass device like its own gate-drain capacitance, and the loop measurement fails on a crossing where \|T\| falls through 1 with a leading phase.
     - Answered. ``cells/ldo.spice`` has Cm to VOUT, and ``tests/test_measure_loop.py`` holds a right-half-plane pole and a falling leading crossing, which must fail.
   * - R19
     - The kit's res_xhigh_po gives false operating points
     - The body of ``res_xhigh_po`` is a resistor whose value is an expression of its own voltages. With it in the divider, ngspice settled in 14 of 16 dc sweeps on points that break Kirchhoff's current law by milliamps (VOUT above VIN, or a supply current below the load current), and once on a divider node at -7e14 V. With ideal resistors or ``res_high_po`` in its place, every sweep was clean.
     - Medium
     - The divider uses ``res_high_po``, whose body model is linear. ``signoff/ldo.toml`` sets ``gminsteps=0``, and the dc bench walks its loads up in small steps from no load instead of solving each load afresh. Rcc and Rx stay ``res_xhigh_po``, since they carry no DC current.
     - In part. Under the kit's compatibility mode the walk-up did not act until the warm start of ``doc/benches.md`` (commit 57bee2f): each point was solved afresh by source stepping. The dc post command now fails where the supply current at any point is at or under the load current (``tests/test_measure_dc.py``). VOUT above VIN is not caught, since ``dc.dat`` holds no VIN. No test catches a false operating point in general, and a dc figure outside its limit by a wide margin on one sample only is the sign to look for.

Finding R20
-----------

R20 came from the one-stage schematic's results. What this change ran for it is ``signoff run signoff/ldo.toml`` on the schematic of the two-stage amplifier, working tree over commit 0e2d1c3, ``reports/ldo_schematic.md``, with the tries of the report made by ``signoff sim`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R20
     - The error amplifier was drawn as one gain stage
     - One gain stage from FB to the pass gate gave about 36 dB of DC loop gain at VIN 1.4 V and 10 mA, and PSRR at 10 kHz read -26.0 dB at ff_hot_rhigh, VIN 1.4 V and 0 mA, with every VIN 1.4 V corner between -26 and -28 dB. The 15 pF Miller capacitor that one stage needed tied the pass gate to VOUT, and the gate current was bounded by the tail.
     - High
     - The amplifier is the dissertation's two stages, with a class-AB second stage, the first stage compensated to ground and Cm from the pass gate to VOUT, active feedback through the common-gate Gma, dynamic biasing and enhancement paths. The pass device's length and width and the rules of R16 and R17 are taken again for this amplifier.
     - In part, on the schematic. The two stages are drawn (``doc/ldo.md``), and every row but the two load-step rows is met at every corner: PSRR at 10 kHz -40.3 dB at the worst (ss_cold, VIN 1.4 V, 0 mA), DC loop gain 55.5 to 89.6 dB, phase margin 53.2, 74.8 and 74.6 degrees at no load, 10 mA and between, quiescent current 44.2 uA and 46.2 uA with mismatch, and every output row with and without mismatch. The load-step rows miss with 484.7 and 642.8 mV (472.4 and 731.6 mV with one stage) and wait for the slew-rate enhancement of R21. Gma's bias is a fixed 1 uA: four tries to make it follow the load through a pass-gate replica turned the loop's sign, latched, or cost PSRR at ff_hot_rhigh, VIN 1.4 V and 10 mA, and it stands as ``miss:load_adaptive_gma``. Halving Ca moves the worst no-load margin only from 53.2 to 51.7 degrees, so the half-Ca fault is not caught and stands as ``ldo:faults:half_active_feedback_cap`` (``reports/half_active_feedback_cap.md``). A hand product of the stages' gains at tt, VIN 1.6 V and 10 mA, 76.1 dB, agrees with the loop bench's 76.2 dB (``tests/test_ldo_schematic.py``). The first stage's tail has about 0.14 V across it at ss_cold and VIN 1.4 V; the change for the first stage's accuracy holds its reference at the same voltage, so that it keeps its current there (1.995 uA against 2.100 uA at VIN 1.8 V).

Finding R21
-----------

R21 came from a bound on the load step with an idealised driver. What this change ran for it is ``signoff run signoff/ldo.toml`` on the schematic with the slew-rate enhancement on both sides, working tree over commit 651cc31, with the tries of ``reports/ldo_schematic.md`` made by ``signoff sim signoff/ldo.toml tran --schematic`` at every corner, ``python -m amesize.verify.gate_charge`` for the currents into the pass gate and the enhancement's rest current at every corner, and ``python -m amesize.verify.step_estimate`` (commit 02ce67d) for the estimate before drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R21
     - The load step needs gate current that turns on with the error
     - A linear driver that is stable needs about 0.2 V of error at the divider before it puts 20 uA into the pass gate. On the two-stage schematic with the one-stage enhancement (61 nA at rest) the pull side reached 10.4 uA, the output dipped 495 mV (ff_hot, VIN 1.8 V, 50 pF) and rose 644 mV (ss_cold, VIN 1.8 V, 0 pF). The idealised driver's estimate at 0 pF found no grid point that met both worst points within 50 uA, and 50 uA or more of enhancement cycled.
     - High
     - Both sides have a sensor coupled to VSENSE and biased by a diode four times its size, so that it turns on through a dead zone of a few tens of millivolts: the pull side mirrors its current beyond a sink onto the pass gate, the push side switches a limited current onto it. MOC, a sink on VOUT with its gate on the push sensor's coupled node, takes the excess current off VOUT while the pass device turns off, and CSN couples VSENSE onto the minimum-load sink's gate.
     - In part, on the schematic. load_step_overshoot is met at all 32 points, worst 190.3 mV (ss_hot, VIN 1.8 V, 0 pF). load_step_undershoot misses at 27 of 32 points, worst 296.9 mV (ff_hot, VIN 1.4 V, 50 pF); six tries on it reached 283.9 mV and three together 280.1 mV, with the other rows not run, and it stands on ``signoff/pending``: at 50 pF the ramp takes 250 mV off the output in its first 50 ns, before the pass device at 27 uA can answer. Every other row is met; the no-load phase margin rose from 51.4 to 78.8 deg, and the quiescent current from 43.6 to 46.3 uA (48.0 uA with mismatch). The enhancement draws 1.6 to 3.2 uA at rest, most of it in MOC, against our target of 50 nA (``miss:sre_rest_current``). The pull side peaks at 13 to 18 uA and the push side at 26 to 63 uA, under the 50 uA of the fix in the rising step. The charge moved onto the gate is held against the pass array's gate charge and Cm at tt within 20%, and the rest current against the change of the supply current with the enhancement cut out (``tests/test_gate_charge.py``). Not run: the rows after extraction, for want of a layout.

Finding R22
-----------

R22 came from a fresh clone run as a new user would, on a machine whose OpenBLAS picked another kernel than the one the committed fit was made on.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R22
     - The fit could not be rebuilt on another CPU
     - ``make`` stopped at the fit check, because the rebuilt fit differed from the committed one in the nfet ff_cold sets. Under ``OPENBLAS_CORETYPE=Sandybridge`` every one of the 288 sets changed, worst errors moved by up to 4.4 points on ID, and two sets changed verdict. The cubed-residual pass stopped at its evaluation limit on some sets and had more than one minimum, ``theta_square`` had no gradient at 0, and the check compared raw parameters.
     - High
     - ``make fit-check`` replays the committed parameters on fresh tables with no optimiser. The fit runs in stages that pull every parameter toward its start with a falling weight, every parameter has a gradient where it starts, a stage at its evaluation limit is an error, and numpy and scipy are pinned. ``make refit-check`` refits under the machine's kernel and a second one and holds the figures within stated tolerances.
     - Answered. The replay holds all 288 sets within 0.01 points, and a refit under Sandybridge departs from the committed Haswell fit by at most 0.002 points on ID and gm (``doc/devices.md``). Since the pass device moved to L 0.75 um, which the characterisation adds to its lengths, the fit holds 360 sets: on the working tree over commit 0e2d1c3 the replay holds all of them within 0.01 points, and ``make refit-check`` departs from the committed Haswell fit by at most 0.0033 points on ID and 0.0007 on gm under Sandybridge. ``tests/test_fit_check.py`` and ``tests/test_fit_kernels.py`` hold a moved parameter, a missing point, a changed number and the evaluation limit, and refit three of the sets that moved most under two kernels.
