Design review
=============

Before any part was built, the plan (*amesize architecture*) went through a design review. The table below gives each of its findings (R1 to R8), the fix it put into the plan and the test or run that answers it, or says open and names the part that will bring that test. So far the repository holds the laygo2 template for SKY130 and one cell, ``ldo_pass``, the LVT pass device array, sized from a first ngspice operating point of one 5 um finger (L 1 um, sf_hot, VIN 1.4 V, VSD 0.16 V) and extracted with ``parasitics = "rc"`` in sign-off.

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
     - Open. The derivation part brings the linear-netlist test with the probe at the join, and the loop prediction part holds the prediction against the loop bench on the sized regulator.
   * - R2
     - Leakage ignored finger width and the pfet body
     - The LVT models are binned in width. At ff, 100 C and L 1 um the pfet leaks 1.5 nA/um in 7 um fingers and 6.6 nA/um in 1 um fingers, so a pass device fitted at 7 um and drawn in 1.65 um fingers leaks 7.4 uA instead of 2.7 uA and VOUT rises at no load.
     - High
     - Characterisation and fit are keyed by finger width, the pfet body steps from its source to VIN, points with body current above 1% of drain current are rejected, and the no-load rule is checked at the drawn width at VSG 60 mV. The specification gains ff_hot_rhigh.
     - In part. The first estimate of ``ldo_pass`` runs its drawn 5 um finger at ff_hot_rhigh and VSD 0.6 V: the array carries 3.4 uA at VSG 0 and 10.4 uA at VSG 60 mV, under the 16 uA no-load pass current, and a figure at or above it is refused (commit 9c49e20, ``amesize size --estimate``). The fit part brings the unit test in which a 7 um fit checked at 1 um fails, and the operating point of the drawn array against the fit. The dc row at ff_hot_rhigh comes with the regulator as a whole.
   * - R3
     - The quiescent budget could not hold both phase margin and PSRR
     - At ss_cold, VIN 1.4 V, 0 mA and 50 pF a 200 kohm divider leaves the pass device 4.4 uA and 108 uS, so the output pole stays below about 340 kHz and the loop gain at 10 kHz supports only about -31 dB against the -40 dB row.
     - High
     - The no-load pass current is sized, with a floor set by a minimum-load sink mirrored from IBIAS (about 16 uA of a 44 uA budget). No-load gmP is a constraint at every corner, the push side is referred to VIN, and the targets become 50 degrees and -43 dB.
     - Open. The sizing part brings the unit check of no-load gmP and output pole per corner. The loop and psrr rows at ss_cold, VIN 1.4 V, 0 mA and 50 pF wait for those benches.
   * - R4
     - The load-step estimate had no meaning at 0 pF
     - The dissertation's peak deviation divides by Cout, so at 0 pF it is infinite, or fifty times the 50 pF value on the block's own few picofarads. With no load capacitor the 200 mV budget is spent 6 to 10 ns into the 1 us ramp.
     - High
     - A charge-balance model of the ramp with push, pull and enhancement currents and their response times, at 0 and 50 pF, with a short tran run on each finalist. NaN or infinity is an error.
     - Open. The sizing part brings the unit test that calls the estimate at 0 pF. The tran bench at ss_cold and ss_hot, VIN 1.4 V and 0 pF is then held against the estimate.
   * - R5
     - Sign-off never extracted the wiring resistance
     - The default extraction is capacitance only, so even the contacts of the pass device (about 0.34 ohm a side, 7 mV at 10 mA) reach no row. A block with 185 mV of device dropout and 3 ohm of wiring reads 185 mV but drops 215 mV.
     - Medium
     - The regulator is extracted with ``parasitics = "rc"``, and the extracted VIN to VOUT resistance is recorded against 2 ohm.
     - In part. ``ldo_pass`` is extracted with "rc" in sign-off, and ``make wiring`` reads its extracted netlist from the VIN pin to the sources and from the drains to the VOUT pin against the 2 ohm budget: 0.352 and 0.356 ohm, 7.1 mV at 10 mA (commit 9c49e20). The reading is held against one met3 strap's sheet resistance times its squares, and a planted fault with one contact per source and drain column reads 7.21 ohm and fails. The dropout bench on the "c" and "rc" extractions at sf_hot, whose difference must match 10 mA times the extracted resistance, is open until the dropout bench exists.
   * - R6
     - A wrapped phase could pass an unstable loop
     - T = 1e4/((1+s/2π·100)(1+s/2π·300k)(1+s/2π·400k)) crosses at 411 kHz with a phase of -189.6 degrees, a margin of -9.6 degrees, yet 180 plus the wrapped phase reads 350 degrees and passes.
     - Medium
     - The phase is unwrapped from DC with a stated sign convention, the margin is the smallest over all crossings, and a loop with no crossing fails.
     - Open. The loop bench brings its unit cases (this three-pole loop, a conditionally stable loop and a loop with no crossing, which must fail). The half-Ca fault, which must read below 45 degrees at its worst no-load point, comes after sizing.
   * - R7
     - PSRR had no model
     - A(s) treats VIN as AC ground. Moving the return of the second stage's output resistance from VIN to VSS leaves A(s) unchanged but moves VOUT/VIN at 10 kHz from -48.9 to -37.1 dB.
     - Medium
     - VIN is a source in the node equations, and the tool derives and sizes to VOUT/VIN.
     - Open. The derivation part brings the linear-netlist test with AC on VIN. The psrr bench at ss_hot (VIN 1.4 V, 10 mA, 50 pF) and ff_hot (VIN 1.8 V, 0 mA) against the prediction waits for the psrr bench and the loop prediction part.
   * - R8
     - The CI time budget did not close
     - About 330 ngspice runs, each loading the kit's library for 4.7 to 6.6 s, take 15 minutes on two cores before any analysis, and sign-off came to 34 to 54 minutes against 40.
     - Medium
     - The dll row runs at three corners with a short form of one beat of its two clocks, the tran stop time comes from measured settling, and a timed sign-off run pinned to two cores after the first regulator layout sets each bench's short form.
     - In part. Each CI step was timed once pinned to two cores (commit 4abc8bf, ``taskset -c 0,1 bash .ci/run`` with an empty HOME): install 32 s, unit tests 54 s, netlists and layout 5 s, sign-off 14 s, wiring reading 17 s, 2 min 2 s in all. The timed sign-off run of the first regulator layout is open until the regulator is laid out as a whole.

Cases from a second review of the plan
--------------------------------------

These four cases were found by reading the plan against the specification, and nothing was simulated for them. We repeated the arithmetic of each case, and the Numbers column says whether its figures hold. None of the parts they touch is built yet, so each case is a rule in that part's description and is held by a row of the pending list.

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
