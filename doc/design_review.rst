Design review
=============

The regulator's architecture (*amesize architecture*) went through a design review before any part was built, and through further reviews as the regulator's schematic was built and signed off. The tables below give each finding (R1 to R38), the fix it put into the architecture and the test or run that answers it, or say open and name the part that will bring that test. So far the repository holds the laygo2 template for SKY130, the pass device array ``ldo_pass`` (drawn, extracted with ``parasitics = "rc"`` in sign-off) and the regulator's schematic ``ldo`` with its benches. The regulator is not laid out yet, so sign-off holds its rows to the schematic.

Findings
--------

The figures in the failing cases are those given in *Design review of the plan* under each finding, which came from short ngspice runs and hand working. The answers name the specification's rows and the reports that hold the figures.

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
     - In part. The loop bench probes the VOUT to VSENSE join by double injection, and ``tests/test_measure_loop.py`` checks its measurement (Tian's formula on a general two-port, a linear network loaded on both sides of the break, and a swapped injection that must read wrong). Since R18 Cm goes to VOUT. ``amesize derive`` takes T at the join with the same injection and formula, and ``tests/test_derive_network.py`` holds T, VOUT/VIN and A(s) against the same network in ngspice, with a swapped gmP and a halved Ca that must both fail (``doc/derivation.md``). ``reports/derivation.md`` gives T at the join beside the dissertation's loop at its three worked points, where the two differ too, and the damping of every pole pair. The prediction on the sized regulator against the loop bench is open (``unbuilt:loop_prediction``).
   * - R2
     - Leakage ignored finger width and the pfet body
     - The LVT models are binned in width. At ff, 100 C and L 1 um the pfet leaks 1.5 nA/um in 7 um fingers and 6.6 nA/um in 1 um fingers, so a pass device fitted at 7 um and drawn in 1.65 um fingers leaks 7.4 uA instead of 2.7 uA and VOUT rises at no load.
     - High
     - Characterisation and fit are keyed by finger width, the pfet body steps from its source to VIN, points with body current above 1% of drain current are rejected, and the no-load rule is checked at the drawn width at VSG 60 mV. The specification gains ff_hot_rhigh.
     - In part. The fit is keyed by finger width and corner, its pfet body steps from the source up toward VIN, and points with body current over 1% are left out (``doc/devices.md``; ``tests/faults/body_below_source.patch`` plants the wrong body sense, and every conducting point must then be rejected). ``tests/test_device_fit_kit.py`` fits a pfet at 7 um fingers and must find it off the ngspice leakage of a 1 um finger at ff_hot_rhigh, VSG 0 and VSD 0.6 V, and holds the fit of the drawn finger against ngspice at VSG 0 and 60 mV. ``amesize size --estimate`` checks the no-load rule at the drawn finger width and, since R17, at the smallest VSG the push side reaches (the record's ``[pass.estimate]``). The vout_max row is met at ff_hot_rhigh on the schematic (``reports/ldo_schematic.md``) and, like every row, waits for the layout.
   * - R3
     - The quiescent budget could not hold both phase margin and PSRR
     - At ss_cold, VIN 1.4 V, 0 mA and 50 pF a 200 kohm divider leaves the pass device 4.4 uA and 108 uS, so the output pole stays below about 340 kHz and the loop gain at 10 kHz supports only about -31 dB against the -40 dB row.
     - High
     - The no-load pass current is sized, with a floor set by a minimum-load sink mirrored from IBIAS (about 16 uA of a 44 uA budget). No-load gmP is a constraint at every corner, the push side is referred to VIN, and the targets become 50 degrees and -43 dB.
     - In part, on the schematic. The minimum-load sink MS is mirrored from IBIAS and the push side is referred to VIN (``doc/ldo.md``). The dc, loop and psrr figures at this point are in the section "Points asked for by the design review" of ``reports/ldo_schematic.md``, and the phase_margin_0ma and psrr_10khz rows are met at every corner (same report). The unit check of no-load gmP and the output pole per corner, and the 50 degree and -43 dB targets, come with the sizing (``unbuilt:sizing``).
   * - R4
     - The load-step estimate had no meaning at 0 pF
     - The dissertation's peak deviation divides by Cout, so at 0 pF it is infinite, or fifty times the 50 pF value on the block's own few picofarads. With no load capacitor the 200 mV budget is spent 6 to 10 ns into the 1 us ramp.
     - High
     - A charge-balance model of the ramp with push, pull and enhancement currents and their response times, at 0 and 50 pF, with a short tran run on each finalist. NaN or infinity is an error.
     - In part. ``tests/test_derive_large_signal.py`` holds that the dissertation's estimate raises an error at Cout 0. The tran bench runs at ss_cold and ss_hot, VIN 1.4 V and 0 pF (section "Points asked for by the design review" of ``reports/ldo_schematic.md``) and at every point of the load_step_undershoot and load_step_overshoot rows. The undershoot row misses (``signoff/pending``). The lowest output comes much later in the ramp than the failing case's 6 to 10 ns, because the pass gate follows VOUT through Cm (section "Every point" of the same report). ``reports/step_estimate.md`` is an idealised-driver estimate made before drawing. The charge-balance model and its unit test at 0 pF come with the sizing (``unbuilt:sizing``).
   * - R5
     - Sign-off never extracted the wiring resistance
     - The default extraction is capacitance only, so even the contacts of the pass device (about 0.34 ohm a side, 7 mV at 10 mA) reach no row. A block with 185 mV of device dropout and 3 ohm of wiring reads 185 mV but drops 215 mV.
     - Medium
     - The regulator is extracted with ``parasitics = "rc"``, and the extracted VIN to VOUT resistance is recorded against 2 ohm.
     - In part. ``ldo_pass`` is extracted with "rc" in sign-off, and ``make wiring`` reads its extracted netlist from the VIN pin to the sources and from the drains to the VOUT pin against the 2 ohm budget (``reports/wiring_ldo_pass.md``). The reading is held against one met3 strap's sheet resistance times its squares, and a planted fault with one contact per source and drain column must fail (``doc/layout.md``). The dropout bench on the "c" and "rc" extractions at sf_hot waits for the regulator's layout.
   * - R6
     - A wrapped phase could pass an unstable loop
     - T = 1e4/((1+s/2π·100)(1+s/2π·300k)(1+s/2π·400k)) crosses at 411 kHz with a phase of -189.6 degrees, a margin of -9.6 degrees, yet 180 plus the wrapped phase reads 350 degrees and passes.
     - Medium
     - The phase is unwrapped from DC with a stated sign convention, the margin is the smallest over all crossings, and a loop with no crossing fails.
     - Answered on the bench side. ``tests/test_measure_loop.py`` holds this three-pole loop, which must read a negative margin at 411 kHz, a conditionally stable loop that gives its least margin with the crossings in either order, and a loop with no crossing, which fails. Since R18 a crossing where \|T\| falls through 1 with a leading phase fails too. The derivation reads its margins with the same function, and ``tests/test_derive_report.py`` runs the three-pole loop from a sympy expression. The half-Ca fault is not caught yet (R25).
   * - R7
     - PSRR had no model
     - A(s) treats VIN as AC ground. Moving the return of the second stage's output resistance from VIN to VSS leaves A(s) unchanged but moves VOUT/VIN at 10 kHz from -48.9 to -37.1 dB.
     - Medium
     - VIN is a source in the node equations, and the tool derives and sizes to VOUT/VIN.
     - In part. The derivation has VIN as a source in its node equations, with each stage's output resistance returned partly to VIN, and ``tests/test_derive_network.py`` holds VOUT/VIN against the same network in ngspice and asks R2's move from VIN to ground to move VOUT/VIN at 10 kHz by more than 3 dB (``doc/derivation.md``). ``reports/derivation.md`` gives that move at its worked points. On the schematic the psrr bench ran at both points of this finding (section "Points asked for by the design review" of ``reports/ldo_schematic.md``), and the psrr_10khz row is met. Sizing to VOUT/VIN and its prediction against the bench are open (``unbuilt:sizing``, ``unbuilt:loop_prediction``).
   * - R8
     - The CI time budget did not close
     - About 330 ngspice runs, each loading the kit's library for 4.7 to 6.6 s, take 15 minutes on two cores before any analysis, and sign-off came to 34 to 54 minutes against 40.
     - Medium
     - The dll row runs at three corners with a short form of one beat of its two clocks, the tran stop time comes from measured settling, and a timed sign-off run pinned to two cores after the first regulator layout sets each bench's short form.
     - In part. The CI steps' times on two cores are in the run-time table of ``doc/benches.md``, with the commit and command that made them. The dc and dropout benches start each sweep point from the one before (the warm start in ``doc/benches.md``), characterisation reads the kit's models written out, and characterisation, fitting and the unit tests use every core (R30). The timed sign-off run of the first regulator layout is open until the regulator is laid out as a whole (R36).

Cases from a second review of the architecture
----------------------------------------------

These four cases (R9 to R12 of the review) were found by reading the architecture against the specification, and nothing was simulated for them. We repeated the arithmetic of each case, and the Numbers column says whether its figures hold. Of the parts they touch only the phase-margin rows are built so far (R12), so each other case is a rule in its part's description and is held by a row of the pending list.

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
     - To first order the delay change is the supply ripple averaged over the time an edge takes through the line. Locked to 50 MHz the line takes 20 ns, 1.94 periods of the 97 MHz aggressor, and the average keeps only 3% of the ripple. A half-period lock (10 ns, 0.97 periods) also keeps 3%, while logic at 73 MHz would keep 22% at 20 ns. The architecture sets no line delay, so the result depends on the VCTRL the bench happens to use.
     - In each corner VCTRL is set so that the quiet line has its lock delay, a second aggressor frequency away from the null (73 MHz) is run as well, and the row reports the larger shift. The second frequency doubles the dll runs, which the timed sign-off run of R8 must allow for.
     - Hold. The magnitude of ``sin(πx)/(πx)`` is 3.07% at x = 1.94, 3.09% at x = 0.97 and 21.6% at x = 1.46 (20 ns at 73 MHz).
     - Not built yet, listed as pending under ``unbuilt:bench:dll_aggressor``.
   * - 4
     - Phase margin is sized and signed off only at 0 and 50 pF. Between them the crossing moves from about 1 MHz to about 10 MHz and the margin follows the phase curve, which can dip between the Ca lead and the Ccc/Cm lead, so the lowest margin can lie at a load capacitance that no bench runs.
     - The sizing grid adds 5 and 15 pF, and the loop bench runs at 5 and 15 pF once in every corner before the corners close, with each miss listed.
     - Nothing to recompute. The 1 MHz end agrees with the architecture's no-load unity-gain frequency with 50 pF, and the 10 MHz end is the case's own estimate.
     - The phase-margin rows run at 5 and 15 pF (R12, R15). The sizing grid is not built yet, listed as pending under ``unbuilt:sizing``.

Findings R9 to R19
------------------

R9 to R12 are the four cases above, R13 to R15 came from a reading of the bench definitions with short ngspice runs, and R16 and R17 from a feasibility run of a simple two-stage regulator around the first pass array. R18 and R19 were found while the schematic was built.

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
     - Answered on the schematic. The phase_margin_0ma and phase_margin_10ma rows run the loop bench at 0, 5, 15 and 50 pF at every corner (``signoff/ldo.limits.toml``), and both are met (``reports/ldo_schematic.md``, which also says at which capacitance the least margin of each row lies). The sizing grid is open with ``unbuilt:sizing``.
   * - R13
     - The load-step window could open after the peak
     - A loop with damping 0.35 at 5.5 MHz and 50 pF drops 223 mV 98 ns into a 1 us ramp, while a window opened at the ramp's end reads 180 mV.
     - High
     - Each window opens at the start of its ramp, and a unit case with that response must read 223 mV.
     - Answered on the bench side. Both windows of the tran bench open at the start of their ramp (``amesize/measure/tran.py``). The unit case in ``tests/test_measure_tran.py`` runs the bench on this second-order stand-in and must read the closed-form peak, not the smaller figure at the ramp's end (section "How the benches were checked" of ``doc/benches.md``). On the schematic the lowest output comes well inside the rising ramp at every point, many 2 ns steps after its start (section "Every point" of ``reports/ldo_schematic.md``).
   * - R14
     - Mismatch was drawn only at tt
     - A 40 um2 PMOS pair over a 20 um2 NMOS mirror has about 10 mV of offset sigma at VOUT, so at ff_hot_rhigh about 5% of parts exceed 1.236 V while every tt row passes.
     - Medium
     - The lock gains vout_min_3sigma and vout_max_3sigma, 20 samples at every corner.
     - Answered on the schematic. The vout_min_3sigma and vout_max_3sigma rows draw 20 samples at every corner and are met (``reports/ldo_schematic.md``), and ``reports/mismatch_groups.md`` gives the output sigma at tt by matched group. The netlists write the kit's ``mult=`` beside ``m=``, so that the kit's mismatch treats the fingers of a device as that many devices (``doc/ldo.md``). The three-sigma term in the tool's output target comes with the sizing (R23).
   * - R15
     - Phase margin at 100 uA and 1 mA only at 0 and 50 pF
     - The crossing moves from about 7 to 66 MHz at 100 uA and from 36 to 360 MHz at 1 mA as cload falls from 50 to 0 pF, so a dip between the ends passes.
     - Medium
     - phase_margin_between also runs at 5 and 15 pF.
     - Answered on the schematic. The phase_margin_between row runs at 0, 5, 15 and 50 pF and is met (``reports/ldo_schematic.md``).
   * - R16
     - PSRR at VIN 1.4 V and 10 mA with a pass device sized for dropout
     - With its gate at 0.26 V at ss_cold and sf_hot the pass device is in triode and the amplifier's pull-down has no headroom, and PSRR at 10 kHz stayed between -23 and -28 dB.
     - High
     - The pass device is sized so that its gate at VIN 1.4 V, 10 mA and the worst corner stays above the pull-down's limit, and PSRR at VIN 1.4 V and 10 mA is the binding case of the sizing.
     - Answered on the schematic. ``amesize size --estimate`` sizes the pass device so that its gate stays above the headroom of the pull device M8 at VIN 1.4 V and 10 mA at every corner (the record's ``[pass.estimate]``, section "Pass device" of ``reports/ldo_schematic.md``), and ``ldo_pass`` passes DRC, LVS and extraction at that size. The psrr_10khz row is met at every corner, and the three points of this finding are in section "Points asked for by the design review" of the same report. Holding PSRR as the sizing's binding case comes with ``unbuilt:sizing``.
   * - R17
     - The no-load rule assumed a pull-up the amplifier cannot reach
     - At ff and 100 C an OTA could not pull the pass gate closer than 93 mV to VIN, the pass device leaked more than the sink drew, and VOUT rose to 1.258 V.
     - Medium
     - The no-load rule is checked at the smallest VSG that the push side reaches, taken from the schematic.
     - Answered on the schematic. ``amesize size --estimate`` runs the regulator at ff_hot_rhigh, VIN 1.8 V and no load with VREF at 0 V, so that the amplifier drives the gate as far toward VIN as it can, and refuses a pass array whose leakage there reaches the no-load current of the minimum-load sink and the divider (the record's ``[pass.estimate]``, section "Pass device" of ``reports/ldo_schematic.md``). The vout_max row at ff_hot and ff_hot_rhigh, VIN 1.8 V and 0 mA is met (same report). R29 and R34 move the rule to the leakiest crossing and to M7's saturation edge.
   * - R18
     - A capacitor from the pass gate to VSENSE closes a loop outside the join
     - The architecture put Cm from the pass gate to VSENSE. With the probe in place, PG drives VSENSE through Cm and VSENSE drives PG through the divider and the amplifier, a positive loop that does not pass through the join. The probe's return ratio then has a right-half-plane pole, and on our first schematic the probe read 78 degrees on a circuit that oscillated in a transient run.
     - High
     - Cm goes from the pass gate to VOUT, a local loop around the pass device like its own gate-drain capacitance, and the loop measurement fails on a crossing where \|T\| falls through 1 with a leading phase.
     - Answered. ``cells/ldo.spice`` has Cm to VOUT, and ``tests/test_measure_loop.py`` holds a right-half-plane pole and a falling leading crossing, which must fail.
   * - R19
     - The kit's res_xhigh_po gives false operating points
     - The body of ``res_xhigh_po`` is a resistor whose value is an expression of its own voltages. With it in the divider, ngspice settled in 14 of 16 dc sweeps on points that break Kirchhoff's current law by milliamps (VOUT above VIN, or a supply current below the load current). With ideal resistors or ``res_high_po`` in its place, every sweep was clean.
     - Medium
     - The divider uses ``res_high_po``, whose body model is linear. ``signoff/ldo.toml`` sets ``gminsteps=0``, and the dc bench walks its loads up in small steps from no load instead of solving each load afresh. Rcc and Rx stay ``res_xhigh_po``, since they carry no DC current.
     - In part. Under the kit's compatibility mode the walk-up did not act until the warm start of ``doc/benches.md`` (commit 57bee2f): each point was solved afresh by source stepping. The dc post command now fails where the supply current at any point is at or under the load current (``tests/test_measure_dc.py``). VOUT above VIN is not caught, since ``dc.dat`` holds no VIN. No test catches a false operating point in general, and a dc figure outside its limit by a wide margin on one sample only is the sign to look for.

Finding R20
-----------

R20 came from the one-stage schematic's results.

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
     - In part, on the schematic. The two stages are drawn (``cells/ldo.spice``, ``doc/ldo.md``), and every row but load_step_undershoot and the stretch row psrr_1mhz is met at every corner (``reports/ldo_schematic.md``). Gma's bias is fixed, because four tries to make it follow the load through a pass-gate replica turned the loop's sign, latched or cost PSRR (tries A1 to A4 of the same report, ``miss:load_adaptive_gma``). The half-Ca fault is not caught (``ldo:faults:half_active_feedback_cap``, ``reports/half_active_feedback_cap.md``). ``tests/test_ldo_schematic.py`` holds the loop bench's DC loop gain at tt, VIN 1.6 V and 10 mA against a first-order product of each stage's gm over its gds from ngspice operating points. The first stage's tail keeps its current at ss_cold and VIN 1.4 V (section "Tail headroom" of ``reports/ldo_schematic.md``).

Finding R21
-----------

R21 came from a bound on the load step with an idealised driver.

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
     - A linear driver that is stable needs about 0.2 V of error at the divider before it puts 20 uA into the pass gate, so it dips 221 to 636 mV and overshoots up to VIN whatever its current limit. A driver that adds 50 uA of gate current once the error passes 40 mV holds 97 to 159 mV with a 50 uA minimum load, and 100 uA or more of it does not settle.
     - High
     - Both sides have a sensor coupled to VSENSE and biased by a diode four times its size, so that it turns on through a dead zone of a few tens of millivolts: the pull side mirrors its current beyond a sink onto the pass gate, the push side switches a limited current onto it. MOC, a sink on VOUT with its gate on the push sensor's coupled node, takes the excess current off VOUT while the pass device turns off, and CSN couples VSENSE onto the minimum-load sink's gate.
     - In part, on the schematic. Both sides of the enhancement, MOC and CSN are drawn (``doc/ldo.md``). The load_step_overshoot row is met at every point, and load_step_undershoot misses at most points (``reports/ldo_schematic.md``). ``signoff/pending`` says why: at 50 pF the ramp takes the output down before the pass device, at its no-load current, can answer. The tries on the undershoot row are in the same report. Neither side puts 50 uA into the pass gate in the rising step, and the enhancement's rest current is over our target (``reports/gate_charge.md``, ``miss:sre_rest_current``). ``tests/test_gate_charge.py`` holds the charge moved onto the gate against the pass array's gate charge and Cm, and the rest current against the change of the supply current with the enhancement cut out. The rows after extraction wait for the layout.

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
     - Answered. ``make fit-check`` replays the committed fit on fresh tables and ``make refit-check`` refits it under two OpenBLAS kernels, both in CI (``.ci/run``). Their tolerances and the largest changes seen are in ``doc/devices.md``, and the number of sets in ``reports/device_fit.md``. ``tests/test_fit_check.py`` and ``tests/test_fit_kernels.py`` hold a moved parameter, a missing point, a changed number and the evaluation limit, and refit three of the sets that moved most under two kernels.

Findings R23 to R38
-------------------

R23 to R27 came from a review of the architecture's fixes for R18 to R22, R28 to R37 from reviews held once the two-stage schematic had been signed off, and R38 from a fault found after that.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 7 24 20

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Answered by
   * - R23
     - The output target counted one sigma as three
     - The architecture gave about 9 to 11 mV of three-sigma offset at VOUT for a 40 um² pair over a 20 um² mirror, which R14 shows is one sigma. A design with 14 mV of systematic error passed the architecture's target and sat past the 36 mV window at three sigma.
     - High
     - The figure is named a sigma, every matched group that reaches the output is counted, and the output sigma is held to about 5 mV. The first stage's accuracy is a part of its own.
     - In part, on the schematic. The first stage's accuracy was built on its own, the vout_min_3sigma and vout_max_3sigma rows are met (``reports/ldo_schematic.md``), and ``reports/mismatch_groups.md`` gives the output sigma at tt by group. There the groups add up to the whole copy by copy (``tests/test_mismatch_groups.py``), but their variances do not over 20 samples. The output target of the tool comes with the sizing (``unbuilt:sizing``).
   * - R24
     - The no-load current budget was below the leakage and the load step
     - The architecture gave 16 uA to the no-load pass current, while the schematic's sink runs near 25 uA, a 1200 um pass device at L 0.5 um leaks about 17 uA at zero drive at ff and 100 C, and the load-step bound met 200 mV only with a 50 uA minimum load.
     - High
     - The budget gives 27 uA to the no-load pass current and trims the amplifier's lines. Before drawing, a charge-balance estimate finds the enhancement current, no-load current and Cm that meet 200 mV within 50 uA, with its conditions stated.
     - In part, on the schematic. The quiescent_current and quiescent_current_mismatch rows, and vout_max at ff_hot_rhigh with no load, are met (``reports/ldo_schematic.md``). An idealised-driver estimate was made before drawing (``reports/step_estimate.md``) and is set beside the tran rows in section "Estimate beside the simulated figures" of ``reports/ldo_schematic.md``, but load_step_undershoot misses (``signoff/pending``). The charge-balance estimate comes with the sizing (``unbuilt:sizing``).
   * - R25
     - The half-Ca fault could be left uncatchable by the design's own margin
     - The study's active feedback was a fixed 0.21 uA buffer, and a sink coupled to VSENSE carried the no-load margin, so halving Ca need not bring the worst no-load point under 45 degrees. The buffer was also weakest at 10 mA, where ss_hot needed it most.
     - High
     - The active feedback is load-adaptive with a floor for ss_hot at 10 mA and carries the no-load margin. The fault is planted with the active feedback, and the margins with Ca and with half of it are reported at every no-load point. The design is not weakened to catch it.
     - Open. The fault is planted (``tests/faults/half_active_feedback_cap.patch``, the ``[[fault]]`` of ``signoff/ldo.toml``) and both margins are reported at every no-load point (``reports/half_active_feedback_cap.md``), but it is not caught (``ldo:faults:half_active_feedback_cap``), and Gma's bias does not follow the load (``miss:load_adaptive_gma``). R28, R32 and R37 carry it into the sizing (``unbuilt:sizing``).
   * - R26
     - The study's coverage was overstated
     - The architecture and R20 said the study came within reach of every row at all eight corners, but its eight points were its own: no ff_hot_rhigh, nominal passives, one VIN each, no 5 pF, 100 uA or 1 mA, no mismatch, and not the worst overshoot point.
     - Medium
     - The architecture and R20 state what the study ran, and the amplifier is built in three parts (topology with the fault, first stage's accuracy, load step), each run on the specification's own points.
     - Answered. Each of the three parts was signed off on the schematic at every point of the specification (``reports/ldo_schematic.md``), and the repository rests no claim on the study.
   * - R27
     - A peak gate current was to be held against a mean
     - The load-step check held the gate charge over the time taken, a mean, against the peak gate current. A dead-zone burst peaks at twice its mean or more, and at 0 pF much of the gate's travel comes through Cm, so a correct measurement would fail.
     - Medium
     - Charge is held against charge: the integral of the currents into the gate over the step against the gate charge from the operating points plus Cm times the change of VG - VOUT, within 20%. The peak measurement is checked on its own against a synthetic waveform.
     - Answered on the schematic. ``tests/test_gate_charge.py`` holds the charge over the rising step at tt, VIN 1.6 V and 0 pF against the pass array's gate charge from ngspice operating points at both ends plus Cm times the change of VG - VOUT, and the peaks and their times against a synthetic waveform. ``reports/gate_charge.md`` gives both at the worst points.
   * - R28
     - The drawn active feedback does not carry the no-load margin
     - On the two-stage schematic halving Ca lowers the worst no-load margin by a few degrees only (``reports/half_active_feedback_cap.md``), so the fault cannot fail. Most of the margin comes from CSN, C1 and Cm, and with C1 and Cm cut, more Ca gave less margin, the opposite of the dissertation.
     - High
     - The prediction is mapped onto the drawn circuit first and must explain the sign of Ca's effect, element by element. The sizing then gives the light-load margin to Ca, with C1 and Cm as small as the margins allow, and keeps every row's margin.
     - Open. The prediction and the sizing are not built (``unbuilt:loop_prediction``, ``unbuilt:sizing``). The prediction report's element table and the ``[[fault]]`` on the sized design will answer it.
   * - R29
     - The enhancement's dead zone and the no-load rule leak away at hot corners
     - At ff_hot with no load the pull sensor MX and its sink M24 rest at the same current, so the dead zone has no margin. At a leakier pfet corner within the ranges the sensor outgrows its sink and pulls current off the pass gate at rest, PSRR at 10 kHz misses by far, and the pass device's leakage parks the gate just under VIN with the push device in triode.
     - High
     - The sensors' rest currents are held below their sinks' with margin, and the no-load leakage rule is stated at the leakiest corner the ranges allow, found by the crossing run. A crossing that misses becomes a corner of our own.
     - Open. The crossing run and the large-signal sizing are not built (``unbuilt:crossings``, ``unbuilt:sizing``).
   * - R30
     - CI's time is spent before the layout exists
     - At commit ebf7e07 CI took close to an hour on two cores with only the schematic simulated. Under sign-off's ``ngbehavior=hsa`` every point of the dc bench's sweeps fell back to source stepping, and characterisation and both refits used one core.
     - High
     - The cause of the source stepping is found and mended with the dc figures held equal at stated points, characterisation, fit and tests use the cores CI has, and CI ends within 35 minutes on two cores before the layout starts.
     - Answered. The dc and dropout benches start each sweep point from the one before (the warm start in ``doc/benches.md``), held against the fresh route by ``tests/test_sweep_start.py`` (R35), and characterisation, fit and tests use every core. CI on two cores ends within the 35 minutes (the table of section "Run times" of ``doc/benches.md``).
   * - R31
     - The fit does not cover the drawn devices, and is not judged on gds
     - The fit holds lengths of 0.35 to 2 um, while 18 of the 44 drawn transistors are at 4, 8 or 10 um, and the 0.42 by 2 um pfet of the push-side enhancement is refused at ff_cold and fs_cold. Sets are judged on ID and gm only, while the pass finger's gds error is worth more PSRR at VIN 1.4 V and 10 mA than the row's margin.
     - High
     - Every length and finger width the record draws is characterised and fitted, gds (20%) and cgg (15%) are judged over the region each device uses, the prediction is built from ngspice operating points first, and the points of corners whose sets are refused are listed.
     - Open. The prediction part, which brings the wider fit and its gds and cgg limits, is not built (``unbuilt:loop_prediction``). The prediction report's table and ``reports/device_fit.md`` will answer it.
   * - R32
     - Keeping today's margin and catching the fault exclude each other
     - Keeping every margin while half of Ca falls under 45 degrees asks one halving to remove all of the no-load margin above 45 degrees (the phase_margin_0ma row, ``reports/ldo_schematic.md``), while one zero moved by a factor of two moves the phase by 19.5 degrees at most. A design sized to 50 degrees on a prediction allowed 5 degrees of error can read 45.
     - High
     - Every phase-margin row meets the 50 degree target in simulation at every grid point, the sizing aims at the target plus the measured prediction error, and margin above it is traded openly for a named row with figures before and after. Half of Ca must then read under 45 degrees.
     - Open. The sizing is not built (``unbuilt:sizing``). Its report and the ``[[fault]]`` on the sized design will answer it.
   * - R33
     - An unmeasurable gain margin that raises would take the phase margin with it
     - At about half of the loop points the phase never reaches -180 degrees below 1 GHz. A post command that raises there prints no figure, so pm_deg and ugf_hz of the same run are lost and three phase-margin rows fail.
     - High
     - A figure that no row reads is left out with a note and never ends the post command with an error, and a figure that a row reads raises. A unit case whose phase never reaches -180 degrees prints the phase margin and unity-gain frequency and no gain margin.
     - Answered on the bench side. In ``tests/test_measure_loop.py``, ``test_two_poles_leave_the_gain_margin_out`` runs the post command on a loop whose phase never reaches -180 degrees: it prints pm_deg and ugf_hz and no gain_margin_db, and exits with 0, while ``test_no_crossing_fails`` keeps a loop with no unity-gain crossing failing. ``test_loop_bench_with_two_poles_prints_no_gain_margin`` in ``tests/test_measure_benches.py`` runs the loop bench on such a stand-in (section "loop bench" of ``doc/benches.md``).
   * - R34
     - The no-load leakage rule passes with the push device in triode
     - At a hot leaky crossing, VIN 1.8 V and no load, the pass device leaks less than the no-load current, so the rule holds, yet the gate parks 17 mV under VIN, M7 carries 41% of its saturated current and the second stage loses its gain. The rule was checked with VREF at 0 V, where the push device's gain cannot be seen.
     - Medium
     - The rule is stated at M7's saturation edge: at the leakiest corner the ranges allow, the pass device carries the no-load current at a VSG of at least 4 kT/q, read with VREF at 0.6 V. A crossing that cannot meet it within 50 uA becomes a corner of our own.
     - Open. The crossing run and the large-signal sizing are not built (``unbuilt:crossings``, ``unbuilt:sizing``), and ``amesize size --estimate`` still checks the rule with VREF at 0 V (R17).
   * - R35
     - The dc bench's equivalence bound was finer than ngspice's convergence
     - The bound of 10 uV and 10 nA between the dc figures with and without the sweep's mend was finer than ngspice's default tolerance, under which VOUT moves 0.1 to 0.7 mV between points and the current tolerance at 46 uA is 46 nA, so a correct mend would fail.
     - Medium
     - The comparison runs at the decks' own settings with bounds of 10 uV and 30 nA. Where two routes differ by more, gmin stepping decides which lies on the curve. Sign-off's options stay as they are.
     - Answered. ``tests/test_sweep_start.py`` holds the committed benches against the fresh route within those bounds, and ``reports/sweep_start.md`` gives every point. At the one point where the routes differ by more (dc, ss_cold, VIN 1.4 V, seed 2) gmin stepping decides.
   * - R36
     - Benches on the extracted regulator would take CI past its limit by hours
     - Magic's rc extraction of the pass cell alone gives 384 transistor instances and 20,496 resistors where the schematic has one device with m=360. A loop run on it takes over two hundred times as long, a tran run did not finish, and sign-off would keep CI busy for at least 5 hours on two cores.
     - High
     - The layout holds the extracted netlist's size as a budget: the pass array and its straps are drawn so that rc extraction keeps sign-off within 60 minutes on two cores, measured on the extracted cell, ``[spice]`` names ``klu`` where it gives the same figures, and every bench's time on the extracted netlist goes into ``doc/benches.md``.
     - Open. The regulator has no layout yet (``signoff/pending``). The layout part's timed sign-off run on two cores will answer it.
   * - R37
     - The fastest load-step path takes the no-load margin from Ca
     - A common-gate NMOS buffer onto the pass gate, coupled to VSENSE, met 200 mV of undershoot at every point within 46.4 uA, but its gm then carried the no-load margin: halving Ca raised the worst margin, so the fault could no longer fail. Its gate on IBIAS also dipped IBIAS for about 80 ns.
     - High
     - The small-signal sizing states how much gm a large-signal path onto the pass gate may add before Ca stops carrying the no-load margin, and the load-step path stays under it with a gate bias of its own. The load-step row and the fault both stay binding.
     - Open. The sizing is not built (``unbuilt:sizing``), and load_step_undershoot stands on ``signoff/pending``. The sizing report's limit on added gm, and the tran rows and ``[[fault]]`` on the sized design, will answer it.
   * - R38
     - Push enhancement locked VOUT into oscillation
     - After a start-up, a VIN step or leaving dropout, VOUT oscillated at 2.5 MHz, about 110 mV each way.
     - High
     - Diode MD26 on SP makes the push proportional.
     - Answered: startup, line_step and dropout_exit rows.
