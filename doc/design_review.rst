Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the plan and the specification. Each finding below has its failing case, its severity, the fix that the plan or the circuit took, and the test or run that covers it. Figures in the first two tables come from the schematic, from the whole ``signoff run signoff/tia.toml`` of 24 December 2026 on commit 0ce2757, unless a row names another run, and describe the first circuit. The review of that circuit, in the third table, changed gm_aux, dc_replica, tia_main, the servo and the end of ``settle``. Its figures come from the whole run of 24 December 2026 on commit d071a41, with gm_aux extracted from its layout and the other blocks as schematics, unless a row names another run. Runs marked outside CI are not part of CI and used the same circuits.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - R1
     - 4 pF of band-limiting capacitance plus the 1 pF load put the main output pole on the 9.6 MHz crossover, for 48 to 52 deg of phase margin.
     - high
     - No band-limiting capacitor on ``outn``, an output divider near 3.5 kOhm, Cf of about 0.1 pF.
     - Row ``pm_main`` (``loop_main``, Tian's double injection with the detector and the gates on ``in``): 88.4 deg at typ, 88.6 at slow, 94.2 at fast, crossover 5.5 to 8.2 MHz. Met.
   * - R2
     - Flicker sizing by corner frequency loads ``in`` with about 24 pF, and the peak falls to 89 mV.
     - high
     - Input devices sized against the flicker line, about 50 um^2 each in tia_main.
     - ``benches/blocks/flicker_device.sp`` at typ, outside CI: the 100 by 0.5 um NMOS at 397 uA gives 64 nV/rtHz at 1 kHz, 1.5 nV/rtHz white and a 500 kHz corner. The 160 by 0.3 um PMOS gives 109 nV/rtHz, 2.2 nV/rtHz and 790 kHz. Rows ``peak_diff`` and ``peaking_time`` at slow and fast: 124.3 and 125.7 mV, 35.1 and 34.9 ns. Met.
   * - R3
     - Servo droop and the signal margin were overstated.
     - medium
     - Servo crossover of 100 to 150 kHz in normal operation.
     - Row ``peak_diff`` at fast with the servo in place: 125.7 mV. Row ``pm_servo`` gives the normal crossover: 157 kHz at typ, 99 kHz at slow, 219 kHz at fast, so the plan's range holds at slow only. The droop over 31 ns is then 4.2% at fast. Met.
   * - R4
     - A servo that only adds current covers one sign of the transconductor's offset.
     - high
     - A 360 uA steered tail against a 180 uA sink at ``sum``.
     - Row ``offset``, 30 samples at typ: mean plus 3 sigma -12.8 mV. Met. The offset bench also prints the steered currents of each sample. At the two most extreme samples of that run, seeds 4 (-10.2 mV) and 22 (-3.2 mV), the branch into ``corr`` carried 253 and 248 uA, and over all 30 samples 200 to 276 uA, inside its 0 to 360 uA range, so no sample sat at a rail.
   * - R5
     - The servo, the replica filter and a settle interval that ends during the ramp keep branches from their final currents for microseconds.
     - high
     - ``settle`` from a supply detector and a timer, shorting the gate and filter networks and speeding up the servo.
     - Row ``startup`` at every corner: 8.9 us at typ, 49.8 at slow, 68.4 at fast, against 2 us. Open, listed. Outside CI, the bias start-up bench at ff, 70 C and 1.08 V trips at 1.00 V and ends ``settle`` at 1.45 us, after the ramp, and the pulse there gives 119.3 mV. The other benches at that crossing are listed under ``crossings``.
   * - R6
     - Noise of the PMOS gate bias resistances could exceed its 0.05 mV line by 3 to 10 times.
     - medium
     - R C^2 of at least 2.6e-15 ohm F^2 at each AC-coupled gate. Start-up later moved tia_main and tia_aux to 2.2 MOhm with 20 pF (8.8e-16 ohm F^2), because the gate current across a larger feed left the branches percents from their final currents. gm_aux keeps 3.5e-15 ohm F^2 with 40 pF.
     - ``make noise CORNER=typ BRANCH=full``, outside CI: of 0.53 mV in all, the tia_main feed gives 0.029 and 0.021 mV (``xmain.xrb2``, ``xmain.xrb1``), the gm_aux feeds 0.022, 0.013 and 0.009 mV, the tia_aux feed 0.002 mV, about 0.046 mV together, inside the line. Row ``snr``: 232 at typ, 261 at slow, 218 at fast. Met.
   * - R7
     - Both gm_aux halves wired to ``sum`` give ``-Gm (v(in) + v(ref))``.
     - medium
     - The ref half's NMOS and PMOS currents mirrored into ``sum`` with the opposite sign.
     - ``benches/blocks/gm_aux_gm.sp`` at typ, outside CI: 13.1 mS from ``in`` and -6.1 mS from ``ref``, so the signs are right, and 2.3 uA of DC output current at 2.11 mA. The ref half's PMOS gate is now decoupled to ``vdd``, so above a few kHz only its NMOS responds to ``ref``. The transconductance is about half of the plan's 25 mS.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - S1
     - A start-up bench that takes the end of a short transient as the final value passes while the gate and filter networks still drift.
     - high
     - Final currents from the dc state. Newton fails on the whole circuit, so the bench takes them from the end of a 5 ms transient, 20 times the slowest gate network's time constant, and gives no figure if a branch moved by 0.2% over the last millisecond. At typ this matched the operating point to 4 ppm.
     - Row ``startup``. The drift it exposed at first (5 to 35% over milliseconds) led to the gate, switch and filter changes in the failure notes. Now 8.9 to 68.4 us. Open, listed.
   * - S2
     - Start-up is tested only on matched devices, so a servo that fails to acquire a 3 sigma offset can pass.
     - high
     - Own row ``startup_skew``: the startup bench with the in-half NMOS threshold of gm_aux moved by plus and minus 20 mV, which asks the servo for about 130 uA.
     - 397 us at typ, 182 us at slow and 163 us at fast. With -20 mV the dump branch ends at 26 uA, near the edge of the servo's range, and it settles last. Open, listed.

Findings of the review of the first circuit
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - D1
     - Start-up missed 2 us by 4 to 34 times, because every slow node was released a few mV from its final level.
     - high
     - The start-up testbench prints a release budget. Three attempts changed the sequence and the circuit at the causes it showed: settle falls once ``vbp`` has settled, dc_replica has no slow filter, gm_aux holds its gate on ``gr`` until the regulator has left its boost, and the ``vbp`` helper opens after the gates.
     - Rows ``startup`` and ``startup_skew`` on commit d071a41: 2.22, 185 and 36 us at typ, slow and fast, and 2.69, 365 and 59 us skewed. Open and listed. Each attempt, its figures and the analysis of what remains are in Design failures, section Start-up.
   * - D2
     - tia_main's gain fell to about 16 at fast, with both NMOS devices in triode.
     - high
     - NMOS cascode dropped, XMN1 at l=0.6u, a 19.6 kOhm divider and 1.5 pF on the output. The capacitor departs from the fix of R1, because the main amplifier's noise from 10 to 100 MHz held the SNR at fast to 190.
     - ``benches/blocks/tia_main_gain.sp`` outside CI, on the tia_main of commit 43ef21a: mid-band gain 29.1, 28.9 and 28.6 at typ, slow and fast and 27.6 to 29.5 at the four crossings, with every device at least 60 mV from triode. Row ``pm_main``: 72.3, 68.8 and 75.8 deg. Pulse at the crossings: main peak 58.9 to 63.5 mV.
   * - D3
     - Noise that carries no signal took a third of the total: the gm_aux ref half and its mirrors 23% and the servo's level shifter 8.7% of 0.535 mV at typ.
     - medium
     - The ref half no longer reaches ``sum``. It sets the in half's PMOS bias through the 2.2 MOhm and 40 pF gate feed, which filters it. The level shifter runs at 160 uA instead of 40.
     - ``make noise CORNER=typ BRANCH=full`` before, on commit b6bd9ee: 0.535 mV, with XMPR 6.5%, XMNM 4.3%, XMND 3.9%, XMPM 3.4%, XMNR 2.8%, XMPD 2.2%, XMF 4.4% and XMFB 4.3%. After, on commit d071a41: 0.495 mV, no ref-half device among the contributors, and XMF and XMFB each under 2.4%. The servo's new zero resistor gave 16.5% until d071a41 shorted it in normal mode. The lists are in Crossings and corners. Row ``snr`` on d071a41: 303, 334 and 261 at typ, slow and fast, against 232, 261 and 218 before, so the aim of 240 at fast holds with 30% over the limit.
   * - D4
     - A plain operating point of the whole circuit fails at slow.
     - medium
     - 17 nodesets of the working point, linear in the supply, which ``onechannel_tia`` includes when its parameter ``supply`` is given. Every start-up and settle node already has a DC path, and a 100 MOhm path on the floating stack nodes did not help, so no circuit changed. The testbench turns ngspice's transient fallback off.
     - Own rows ``op_supply`` and ``op_balance`` on the ``op`` testbench (``benches/op.sp``) at every corner. In ``signoff sim`` runs of the testbench at typ, slow and fast, plain ``op`` converged to 2.49, 1.69 and 3.77 mA with ``settle`` low and the outputs within 0.31 mV of each other. The datasheet gives the figures of the last whole run. Outside CI, 27 points of process, supply and temperature, the four crossings and 24 mismatch samples also converged, 3 of them at slow and cold by gmin stepping. Without the nodesets 12 of the 27 points and 7 of the 24 samples failed.
   * - D5
     - ``make pulse CORNER=fast`` ended in an error on a circuit that meets its rows.
     - low
     - The target keeps signoff's verdict in a log and prints the figures through ``tools/pulse_report.py``, which fails on a failed simulation or a missing figure.
     - ``tests/test_make.py`` runs ``make pulse CORNER=fast`` and expects exit 0 and every figure. ``tests/test_pulse_report.py`` covers a known answer, a missing figure, an aborted run, a garbled number and a missing log.
   * - D6
     - gm_aux's systematic output current was +78 uA at slow and -62 uA at fast, because the ref half's drains did not sit at the level of ``sum``.
     - high
     - A quarter-size ref half whose drains a regulator holds at the level of ``ref``, within a few mV of ``sum``. Regulating on ``sum`` itself latched at start-up.
     - ``gm_aux_gm`` on the extracted gm_aux in ``signoff run signoff/gm_aux.toml`` (commit d071a41): DC output current 3.6, 10.9 and -3.1 uA at typ, slow and fast, and 4.4 to 10.4 uA at the four crossings (schematic). In the whole circuit the servo's correction, its steered branch less its sink, is +3.7, +14.4 and -14.3 uA at typ, slow and fast (``startup`` at 5 ms). Offset runs with 30 samples at slow and fast, outside CI: the least steered branch is 71.8 uA at slow and 136.3 uA at fast, so no sample reaches a rail (Crossings and corners).
   * - D7
     - The drawn core would carry 54,000 um^2 of MIM.
     - low
     - The 40 pF decoupling of the ref half's gate is gone, and the regulator needs 4 pF.
     - Drawn gm_aux: 315.1 by 167.4 um, 52,746 um^2, of which 29,704 um^2 is MIM (``make layout``).
   * - D8
     - ``settle`` never ended at hot, low supply on a 2 sigma part, which left the channel dead.
     - high
     - The supply detector compares a resistor ratio of ``vdd`` with a Vsg, on matched pairs of 25 um^2, with hysteresis, and a timeout ends ``settle`` in any case.
     - Own row ``settle_ends`` (``bias_skew``, both detector pairs at plus and minus 3 sigma, 1.08 V and 70 C): 1.75, 1.87 and 1.61 us at typ, slow and fast. Outside CI on commit 43ef21a, 30 mismatch samples: ``settle`` falls between 1.500 and 1.548 us at ss, res and cap bcs, 1.08 V and 70 C, and between 1.567 and 1.622 us at ff, res and cap bcs, 1.08 V and 70 C. With the detector disabled the timeout ended ``settle`` at 2.15 to 2.82 us (before the timer went to 3.6 pF).
   * - D9
     - The skewed start-up row tested a part that does not occur, 20 mV on one device of gm_aux.
     - medium
     - The skew sits on the replica's input NMOS, because the extracted gm_aux has no schematic device names, and is sized at 6.7 mV, which asks the servo for 60 uA, three sigma of its steered current.
     - Offset run at typ (30 samples, commit 43ef21a): steered current sigma 21.4 uA, and 2.8 mV on the replica moved the steered current by 25 uA. Row ``startup_skew`` as in D1. The 130 uA case, outside CI, holds both branches at 29 uA or more at every corner (Crossings and corners).


Findings of the review of the drawn core and the model
------------------------------------------------------

Figures come from the whole ``signoff run signoff/tia.toml`` of 24 December 2026 on commit 8033267, with gm_aux extracted from its redrawn layout, unless a row names another run. ``signoff run signoff/gm_aux.toml`` in the same run ended SIGNOFF PASS. The plain operating point of that run stopped on a nodeset of a removed node. The op and psr rows below come from ``signoff sim signoff/tia.toml op psr`` at typ, slow and fast on the fixed nodesets of commit 3b579bc.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - E1
     - Slow nodes were released away from their final values, 1 to 58 mV.
     - high
     - Local bias diodes on ``vbn`` for the gates of tia_main and tia_aux, each the precharge source and the far end of its feed. Gates and servo filters released when ``settle`` falls, through switches with half-size dummies. Feeds of 0.26 to 0.44 MOhm with more coupling for about the same R C^2.
     - Rows ``startup`` 1.24, 30.8 and 1.09 us and ``startup_skew`` 1.73, 31.1 and 1.09 us at typ, slow and fast (whole run of commit f1c0a72). Met at typ and fast, open at slow after three attempts (Design failures, section Start-up, release at final values, with the bound). The testbench prints every slow node's error beside its share.
   * - E2
     - A slower supply ramp left the channel dead for hundreds of us.
     - high
     - A rise detector restarts the settle timer while the supply still rises and ``settle`` is high, and the timeout is gone.
     - Own rows ``startup_ramp100`` 1.21, 1.19 and 0.91 us, met, and ``startup_ramp10`` 1.25 and 1.08 us at typ and fast, open at slow (5 us or more), in the whole run of commit f1c0a72, by the same gate lag as ``startup``. On ramps slower than 100 us ``settle`` can fall before the ramp ends. In whole-circuit runs outside CI it fell before the end of 300 us ramps at typ and fast and of a 200 us ramp at fast.
   * - E3
     - Supply ripple reaches ``outp - outn`` amplified.
     - high
     - Open, its design waits for a later issue. No row yet.
     - ``psr`` testbench, ``outp - outn`` per volt on ``vdd``: +4.8, +11.8 and +24.3 dB at 100 kHz, 1 MHz and 10 MHz at typ, +5.6, +11.1 and +24.2 dB at slow, +3.3, +11.9 and +24.0 dB at fast. At 1 MHz ``outp`` carries +11 to +12.5 dB and ``outn`` -0.6 to +0.6 dB.
   * - E4
     - ``vbnc`` with 11 pF was generated and used by no block.
     - low
     - Removed from bias_cgm and every port list (commit ec00112).
     - ``supply_current`` 2.60 mA at typ against 2.50 mA before, within the 0.3 mA that the change may spend. ``op_supply`` 2.59, 1.81 and 3.74 mA at typ, slow and fast.
   * - E5
     - The model read netlists through the layout package.
     - low
     - The reader moved to ``tools/netlist.py``, which the model and ``layout/gm_aux.py`` both import.
     - ``make unit``: ``tests/test_model.py`` passed, and ``make layout`` drew gm_aux from the same reader.
   * - E6
     - ``make datasheet`` stopped on a fresh machine without matplotlib.
     - low
     - ``.ci/run`` installs matplotlib.
     - ``tests/test_plots.py`` runs ``tools/plots.py`` on thinned plot runs of commit ec00112 in ``tests/cases/plots``, and on a garbled line and a missing corner, which stop it.
   * - F1
     - Per-node budgets each took the whole band.
     - high
     - One budget, 2% of the smaller steered branch at slow with a 3 sigma skew (1.22 uA), split equally among nine nodes, with sensitivities from the model (``make release``, ``benches/release_budget.inc``).
     - The startup testbench prints each node's error and share and the steered branches' own errors. The gates exceed their shares at typ while every branch is within 2%, because the shares take open-loop sensitivities and count ``gp`` twice (Design failures, attempt 3).
   * - F2
     - ``gpi`` had no precharge node that met the rule.
     - high
     - gm_aux's boost ends on ``boost``, 0.4 to 0.5 us before ``settle`` falls, and ``gpi`` is released with the other gates, fed from ``gr``.
     - ``gpi`` error 0.1 us after release and at 3 us in the whole run of commit f1c0a72: -0.54 and -0.52 mV at typ, -2.47 and -2.43 mV at slow, -0.32 and -0.30 mV at fast.
   * - F3
     - A restarted timer could miss 2 us or re-raise ``settle`` in operation.
     - high
     - ``settle`` is latched low once it falls and re-armed only by the supply detector falling below its trip. The rise detector's cascodes take ``vss`` and its integrator has a gain of 20, so neither ``vbpc`` nor the settling bias core restarts the timer after the ramp.
     - ``bias_startup`` and ``bias_ramp`` at the four crossings (``benches/design.toml``, netlist of commit f1c0a72): ``fast`` falls at 2.16 to 2.47 us over 30 samples on the 1 us ramp, so the 2.5 us target is met, and 1.25 to 1.38 us and 1.08 to 1.34 us after the end of 10 us and 100 us ramps. A 20 mV step 50 us after start-up leaves ``settle`` low. A dip to 0.3 V re-arms it at three crossings and not at slow_cold, which stays open (Design failures, section Brown-out at slow_cold does not re-arm).
   * - F4
     - The servo's mode change was not bumpless.
     - medium
     - The fast pair has its own composite mirror and is cut from ``vint`` when ``fast`` falls, with its tail never switched, so the integrator mirror keeps its current.
     - ``vint`` 0.1 us after ``fast`` falls in the whole run of commit f1c0a72: -1.65 mV at typ, -10.6 mV at slow (acquisition not finished after the gates' release steps), 0.13 mV at fast. ``pm_servo_fast`` 94.4, 109.8 and 67.7 deg.
   * - F5
     - Separate bias diodes would break ``ref`` tracking ``in``.
     - high
     - tia_main's local diode also sets dc_replica's PMOS gate.
     - ``offset`` -4.09 to 3.31 mV (3 sigma of 30 samples at typ). The offset run of commit 7818105 gave a steered current sigma of 17.3 uA, so ``startup_skew`` now skews the replica by 5.8 mV (8.9 uA per mV).

Findings of the review of the start-up plan
-------------------------------------------

The review read the start-up sequence of commit f1c0a72 and a transient of its cells at slow around the fall of ``settle`` (Design failures, section Bound at slow, corrected). G4 is closed by the precharge of the section Start-up, fast and stiff precharge of Design failures. The others stay open, each with the run that will close it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - G1
     - A ref half scaled and subtracted at ``sum`` cancels no supply ripple, since ``gr`` carries none and ``ref`` about -50 dB of it.
     - high
     - Open. A cancelling half needs the AC environment of ``gpi``, or another way that removes the term at its cause.
     - Open. To be closed by own rows ``psr_100k``, ``psr_1m`` and ``psr_10m`` together with the SNR row at typ, slow and fast. ``make psr`` records the figures meanwhile: ``outp - outn`` per volt of supply at 100 kHz, 1 MHz and 10 MHz of +4.74, +11.54 and +24.26 dB at typ on commit 0f11adb.
   * - G2
     - With ``en`` low the supply current would stay near 20 uA at typ, through the output dividers and the supply detector.
     - high
     - Open. ``en``-gated switches at the top of both dividers, matched 5 to 1, and the detector's branches cut by ``en``.
     - Open. To be closed by own rows ``enable_off_typ`` and ``enable_off_fast`` from a transient, with the slow figure printed.
   * - G3
     - Pulling the bias off does not re-arm the sequence, since ``settle`` is latched and the detector still reads a good supply.
     - high
     - Open for the enable pin. The brown-out re-arm of bias_cgm already pulls ``detect`` low from a held copy of the supply with no bias current, and the inverted ``en`` can drive the same node.
     - Open. To be closed by row ``startup_enable`` after 1 ms of ``en`` low and after an ``en`` pulse shorter than the timer, at every corner.
   * - G4
     - The precharge source was about 2.4 kOhm behind 0.9 to 1.8 kOhm of switch, so each gate kept the loaded source's drop, and a one-stage shunt-feedback diode does not fit at 1.08 V.
     - high
     - A regulated local diode in tia_main and tia_aux (a sense copy into a sink, the dominant pole at its drain, one PMOS common source and an NMOS mirror), a stiff regulator at gm_aux's ``gr``, switches of 0.5 to 1.2 kOhm, and a preset of the servo integrator while ``boost`` is high.
     - ``precharge_main`` and ``precharge_gm`` at typ, slow and fast on commit d579c12: time constants of 61, 67 and 45 ns at slow for ``gp``, ``pg`` and ``gpi``, sources of 66 to 191 Ohm at 2 MHz, steps of 0.027 to 0.073 mV, phase margins of 64 to 86 deg loaded and free. ``startup`` and ``startup_ramp`` on commit 4896f5b: ``startup`` 1.24, 1.44 and 1.12 us, ``startup_skew`` 1.24, 1.70 and 1.12 us, ``startup_ramp10`` 1.16, 1.32 and 1.17 us at typ, slow and fast. Met. The switch charge of ``pg`` (-0.21 mV at slow, 0.32 mV at fast) stays open.
   * - G5
     - Drawing tia_main and tia_aux would rename the branches that the start-up rows measure.
     - high
     - Open. Each measured branch brings its source out on a labelled pin of its block, measured through a 0 V source.
     - Open. To be closed by rows ``startup`` and ``startup_skew`` with all three blocks extracted, each branch printed.
