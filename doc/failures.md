# Design failures

Each entry is a failure that a simulation showed while the first cut was built, with its cause and the fix. Entries marked open are still listed in `signoff/pending`.

## Blocks

### tia_main drifted on a pseudo-resistor gate feed
- Seen: the PMOS gate of the main amplifier moved by tens of mV over milliseconds with a diode-connected MOS feed from `vbp`.
- Cause: the 160 um by 0.3 um PMOS leaks about 0.1 nA through its gate, and a pseudo-resistor of several GOhm turns that into a large drop.
- Fix: eight rhigh segments of 1.1 MOhm (8.7 MOhm) with 20 pF of coupling, which keeps R C^2 above 2.6e-15 ohm F^2 and the drop near 1 mV.

### tia_main loaded gain too high for the phase margin
- Seen: the cascoded inverter alone gave a loaded gain far above 30, and the output pole moved onto the loop crossover.
- Cause: the cascodes raise the output resistance well above the 3.5 kOhm of the plan.
- Fix: an rppd divider from `vdd` to `vss` at the output sets about 3.5 kOhm. Its Thevenin level sits near the output level, so it takes little current.

### Settle switches too weak to pass vbp
- Seen: after `settle` fell the PMOS gates of tia_main, gm_aux and tia_aux sat 80 to 160 mV below `vbp`, and the supply current was 6.1 mA.
- Cause: an NMOS switch that passes about 0.7 V from a 1.2 V gate is near threshold. The tia_aux switch was also 0.3 um wide.
- Fix: every gate switch is a transmission gate, with a local inverter in each block for the PMOS gate.

### vbp 70 mV low while settle was high
- Seen: `vbp` reached its final level only after `settle` fell, so the gates were charged to a wrong level.
- Cause: the switched coupling capacitors put about 56 pF on `vbp` and draw several uA from it while `in` and `sum` still move. The 4x helper copy of the vbp branch was released before `settle` fell.
- Fix: the helper is a 16x copy and stays linked to `vbp` for as long as `settle` is high. Its link gates are `settle` and a local inverse, so it opens together with the block switches.

### Main input pushed up during the supply ramp
- Seen: `in` rose to 0.5 V during the ramp, `outn` railed near 0.15 V, and `in` took about 0.4 us to come back through Rf.
- Cause: the rising `vbp` drives about 20 uA into `in` through the coupling capacitors, and a railed output can discharge `in` only through the 30 kOhm Rf.
- Fix: a switch from `in` to `out` in tia_main while `settle` is high, so the inverter sits at its own trip point during the whole sequence.

### Settle ended too soon after the ramp
- Seen: `settle` fell 0.25 us after the end of the ramp at typ, before `in` and the gates had settled.
- Fix: the timer capacitor went from 0.8 to 1.6 pF, and later to 2 pF, so `settle` now falls about 0.9 us after the ramp at typ.

### dc_replica was not a copy of the main amplifier
- Seen: `ref` sat 16 to 70 mV away from `in`. gm_aux then put several hundred uA into `sum`, beyond the servo's range, and `outp` railed.
- Cause: the first replica had a PMOS of another length and no output divider, so its current density differed from the main amplifier's.
- Fix: the replica is tia_main at one fifth, with the same lengths and finger widths except the PMOS (8 um fingers against 10 um) and a divider of five times the resistance. `ref` now sits 1.8 mV above `in` at typ.

### Auxiliary peak too small
- Seen: a 98.6 mV differential peak at typ, with 44.6 mV from the auxiliary path.
- Cause: gm_aux gives 12.8 mS a half against the plan's 25 mS, so the auxiliary gain was short.
- Fix: Rf2 from 1.65 to 2.2 kOhm and Cf2 from 5.2 to 3.9 pF, keeping the pole, which gave 113.4 mV at typ. When the slow corner later fell to 106.8 mV, Rf2 went to 2.6 kOhm and Cf2 to 3.3 pF.

### gm_aux gates 9.8 mV below vbp
- Seen: the operating point put both gm_aux PMOS gates 9.8 mV below `vbp`, and the feed devices gave 0.13 mV of output noise.
- Cause: the gate feed of ten long PMOS with their gates at `vss` loses about 1 nA a device through its own gate oxide, more than the input PMOS gate current that it was chosen for.
- Fix: an rhigh feed, now two segments of 1.1 MOhm with 40 pF of coupling at each gate.

### Branch currents drift for milliseconds after settle
- Seen: against their final values, the gm_aux branches ended 5 to 7%, the tia_aux output branch 4.7% and the servo's steered branches by 50 uA away 4 us after the ramp, and the last branch reached 2% after 250 us at typ and 2.3 ms at slow.
- Cause: the gate current of each AC-coupled PMOS flows through its feed resistance, so the final gate level differs from `vbp`, to which `settle` sets it. At slow the PMOS switches also left the gates 17 mV low, `vbp` was still rising when `settle` fell, and the servo references behind their filters lagged by 11 to 14 mV.
- Fix: feeds of 2.2 MOhm instead of 8.7, PMOS switches with their wells at `vbp`, a 32x `vbp` helper, a 2 pF settle timer, 20 uA servo references with wider filter switches, and an rhigh replica filter. The last branch then settled after 8.9 us at typ, 49.8 us at slow and 68.4 us at fast. The three recorded attempts below continue from there.

### gm_aux ref-half gate coupled to a high-impedance node
- Seen: the gm_aux ref-half feed gave a tenth of the output noise power at typ, and the ref branches drifted after settle.
- Cause: the PMOS gate was coupled to `ref`, which has only a few pF to ground, so the gate carried its feed's noise together with `ref`. The PMOS pseudo-resistor of the replica filter also let `ref` drift by 2 mV for tens of us after `settle` fell.
- Fix: the ref-half gate is decoupled to `vdd`, since `ref` carries no signal, and the replica filter is 11 MOhm of rhigh, a 3.6 kHz corner far below the servo crossover.

### Fast-mode margin fell to 50 deg at fast
- Seen: after the gm_aux and replica changes the servo's fast mode had 50.4 deg at fast. A fast-pair tail of 0.65 um gave only 53.3 deg.
- Fix: the integrator capacitor went from 9.5 to 12.2 pF, for 56.4 deg at fast. The start-up at fast became slower, 68 us against 10 us.

### Feeds of 2.2 MOhm raised the noise at fast
- Seen: the SNR at fast fell from 202 to 190, with the gm_aux ref-half feed among the largest contributors.
- Fix: 40 pF of coupling at each gm_aux gate, so R C^2 is 3.5e-15 ohm F^2 there, and 11 pF on each cascode gate line. The SNR at fast is 207. A cascode gate branch of 40 uA instead of 10, tried for faster settling, raised the noise again and slowed the start-up, and was dropped.

### Integrator powered up far from its level
- Seen: at slow the fast mode left `outp` 170 mV off when `settle` fell.
- Cause: with all of the 9.5 pF to `vdd`, `vint` powered up at `vdd` and the fast pair slewed it by 0.3 V with a few uA.
- Fix: five parts of the capacitor to `vdd` and two to `vss`, so `vint` starts near 0.71 vdd.

### Bias lines and servo references carried broadband noise
- Seen: in `make noise CORNER=typ BRANCH=full`, bias_cgm gave 45% and the servo 34% of 0.99 mV, and the SNR was 115.
- Cause: `vbnc` and `vbpc` had no decoupling, and the servo copies its 5 uA references 36 to 72 times into `corr`, whose noise reaches `outp` through Rf2 up to the auxiliary bandwidth. The 10 uA level shifter added its own noise at the steering gate.
- Fix: decoupling on each cascode gate line (now 11 pF), RC filters with a pole of 13 to 27 kHz on the servo's tail, sink, steering and `vbn` lines, each shorted while `settle` is high, a 20 uA steering reference and a 40 uA level shifter. The total fell to 0.50 mV at typ.

### Servo filters that settled too slowly
- Seen: with 11 pF on each servo reference line, `vref` sat at 0.15 V instead of 0.46 V when `settle` fell, the servo left the fast mode 240 mV off, and `outp` was still 180 mV away at 8 us.
- Cause: a degenerated 5 uA diode cannot charge 11 pF in the settle interval, and a capacitor to `vdd` on the `vbn` copy dragged `vbn` 140 mV up during the ramp.
- Fix: 2.7 to 5.4 pF, each to the rail opposite its diode, with more series resistance for the same pole, and a 20 uA steering reference with a quarter of the degeneration.

### Filtering only the sink reference raised the noise
- Seen: a filter on the sink gate alone raised the total from 0.57 to 0.65 mV.
- Cause: the tail and the sink share the noise of `vbn`, which cancels in `corr` only while both carry it.
- Fix: the tail gate is filtered too.

### Slower fast mode could not acquire
- Seen: a fast-pair tail of 0.5 um, chosen for phase margin, left `outp` 240 mV off when `settle` fell.
- Cause: the integrator slews 9.5 pF with the fast pair's few uA.
- Fix: the tail is back at 0.8 um. The stronger level shifter moved its pole, which raised the fast-mode margin at fast from 47.5 to 62 deg.

### Supply detector marginal at full supply
- Seen: at 70 C and 1.08 V the detector never released the timer in the bias_cgm start-up bench. Newton then failed on the whole circuit at every corner, while it converged with the detector tied off.
- Cause: the trip level of Vgs + 0.6 V left only 20% between the sensed current and the 5 uA reference at full supply, so `detect` sat near its switching point, and above 1.08 V at the hot corners.
- Fix: three resistor segments instead of four, a trip near Vgs + 0.47 V. Newton with gmin stepping then converged at the three corners on the top cell with 500 iterations a step, though the row benches still fall back to a transient at some corners. At ff, 70 C and 1.08 V it now trips at 1.00 V, only 80 mV below the supply.

### gm_aux output current at slow and fast
- Seen: the DC current out of `sum` was -1 uA at typ, +80 uA at slow and -108 uA at fast.
- Cause: the ref NMOS drain followed `vdd` through the PMOS diode, while the in half's drain sits at `sum`. The NMOS of this length loses 0.5 uA of drain current per mV of drain voltage.
- Fix: the ref half became a quarter-size copy of the in half whose drains a regulator holds at the level of `ref`. It sets the in half's PMOS bias instead of being mirrored into `sum`. The DC current is now 4 to 15 uA at every corner and crossing.

### tia_main gain of 13 to 21
- Seen: the main loop gain at 100 kHz was 22.3 at typ, 20.5 at slow and 13.3 at fast.
- Cause: two NMOS devices do not both saturate under an output at 0.31 to 0.40 V, so XMN1 and its cascode sat in triode.
- Fix: the NMOS cascode was dropped. XMN1 alone then gave a gain of 15.5, because its own output conductance (0.23 mS) sat in parallel with the 3.5 kOhm divider. XMN1 went to l=0.6u in 9 um fingers and the divider to 19.6 kOhm, for a gain of 27.6 to 29.5 at every corner and crossing. A 70u/0.7u device raised `in` by 30 mV and 80u/0.6u by 12 mV, so 90u/0.6u keeps `in` within 5 mV of its old level.

### Finger width moved the replica's level
- Seen: 8 against 10 um fingers moved Vgs by 5 mV, and 30 against 10 um PMOS fingers moved it by 150 mV.
- Fix: dc_replica's NMOS has the 9 um fingers of tia_main.

### tia_main's PMOS near triode at slow
- Seen: XMP1 sat 0.3 to 10 mV from triode at slow and at ss with res bcs, 1.08 V and 70 C.
- Cause: the cascode XMP2 took too much Vsg. A 30 um cascode gave -113 mV of margin and 320 um in 20 um fingers 22 mV.
- Fix: XMP2 is 320 um in 10 um fingers, for a margin of 60 mV.

### SNR of 190 at fast once the main gain was 29
- Cause: the main amplifier's noise from 10 to 100 MHz grows with its gain over its output capacitance.
- Fix: 1.5 pF on `out`, which costs 10 to 14 deg of main loop margin. 2 pF left 64.5 deg and 36.7 ns of peaking at slow.

### Supply detector pair without a load of its own
- Seen: a divided supply read by one PMOS into a resistor left XMD1 doing nothing, so there was no matched pair.
- Fix: the XMNL1 and XMNL2 mirror makes the current of XMD1 the load of XMD2.

### Detector trip late on the ramp
- Seen: the trip came 0.23 V late at typ (0.96 against 0.73 V) on the 1 us ramp.
- Cause: the divider tap lagged the supply through the gate capacitance of XMD2.
- Fix: 0.12 pF from the tap to `vss`. A pull-down resistor on `detect` raised the trip by 70 to 100 mV and was removed, since XMNL2 already holds `detect` low below the trip.

### settle never rose on a 50 us ramp
- Cause: the timer RC ran from `vdd` with a reset too weak at low supply, and a timeout read by a PMOS threshold fired as soon as the core conducted.
- Fix: the timer RC runs from `armed`, and the timeout is an RC from `coreon` read by an inverter. A timeout charged from the core current spread from 1.54 to 2.81 us and came within 0.15 us of the detector path, so it is an rppd and MIM RC.

### gm_aux drain regulator latched on sum
- Seen: with the regulator comparing `r` with `sum`, the whole circuit at typ settled with `outp` at 0.02 V and gm_aux sourcing 400 uA.
- Cause: once tia_aux's output rails, `sum` rises, the regulator raises `r`, the PMOS gates fall and gm_aux sources still more.
- Fix: the regulator compares `r` with `ref`, which sits within a few mV of `sum` and has no path back from it.

### Regulator output out of range at fast
- Seen: with a PMOS pair driving `gr` directly, `r` sat 88 mV above `sum` at ff, 1.32 V and 0 C.
- Cause: `gr` must reach 0.87 V at fast, above the pair's common source.
- Fix: `gr` is a diode node (XMPG) whose current the pair sets through an NMOS mirror, and XMPR mirrors it at 38 to 1.

### gpi charged too slowly through gr
- Seen: `outp` railed at typ and fast, with `gpi` 43 mV below `gr` after settle fell.
- Cause: while settle is high `gr` carries the 40 pF of `gpi`, and the 4 uA diode and 8 uA tail slewed it at 0.1 to 0.2 V/us.
- Fix: tail and diode grow by 16 while settle is high.

### Servo fast mode at 20 deg
- Seen: with the new gm_aux the fast-mode crossover moved from 2.2 to 4 MHz at typ and the margin fell to 20 deg.
- Cause: the old design had `gpi` on `vbp` during settle, whose coupling to tia_aux's gate had damped this loop. A fast pair of a quarter of the current gave 65 to 98 deg but could not slew the integrator before settle fell, which left `vint` 60 to 190 mV off.
- Fix: 8.6 kOhm in series with the integrator capacitor, a zero near 1.5 MHz, with the fast pair back at 4 uA. The fast-mode margin is 64 to 99 deg.

### Boosted regulator left gr 11 to 30 mV off
- Seen: `gpi` captured `gr` 11 mV above its final level at typ and 30 mV at fast.
- Cause: in boost the 2 um mirror of the regulator carried 64 uA and left its range, and the 4 um drain switches dropped 0.1 V. Ending the boost at the edge where `gpi` is released added a transient.
- Fix: an 8 um mirror, 16 um drain switches, and `gpi` held on `gr` for 0.6 to 1 us after settle falls, by a weak pull-up and 2 pF of gate. `gr` now moves 1 to 5 mV at the end of the boost, and `gpi` is released within 0.3 mV of it.

### gpi switch too weak at slow
- Seen: a 2 and 4 um transmission gate left `gpi` 20 mV from `gr` at slow while closed.
- Cause: `gr` sits 0.55 V below a 1.08 V supply, where both devices are near threshold.
- Fix: 10 and 20 um devices.

### Replica filter released ref off
- Seen: `ref` was 2 to 7 mV from its final level when settle fell, and it took `gr` and the PMOS current of gm_aux with it for tens of us.
- Cause: the 11 MOhm filter behind the replica settles in 40 us, and the replica's gain left its input several mV from the diode-connected level.
- Fix: dc_replica is diode-connected, with no filter. Its noise now reaches only the gr network of gm_aux, which the 2.2 MOhm feed filters.

### vbp stepped when the helper was released
- Seen: at slow the gate of tia_main was released 1.5 to 2.3 mV low.
- Cause: opening the helper link at the same edge as the gate switches dipped `vbp` by 10 mV, and the 32x copy differs from `vbp` by 1 mV at slow.
- Fix so far: the link opens 0.1 us after settle falls. The 1 mV step of the copy remains (start-up attempt 3).

### Servo zero resistor in the noise
- Seen: on commit 43ef21a the zero resistor XRZ of the servo gave 16.5% of the output noise power at typ and 18.3% at fast.
- Cause: above the zero the integrator capacitor shorts to the rails behind XRZ, so its noise reaches the steering gate through the follower.
- Fix: a transmission gate shorts XRZ once settle falls, since only the fast mode needs the zero. The total at typ fell from 0.541 to 0.495 mV, and the SNR at fast rose from 235 to 261 (commit d071a41).

### Late restart of the settle timer after a ramp
- Seen: on the 1 us ramp `fast` fell at 2.32 to 2.63 us at the four crossings, and `settle` up to 2.88 us on mismatch samples at ff_wcs_cold, against 2.5 us. Some samples also stopped on a timestep error near a restart.
- Cause: the rise detector's cascodes took `vbpc`, whose 5.5 pF still settled after the ramp, and the detector read that as a rise and restarted the timer late. `nrising` had no load of its own, and its edge fell below the minimum timestep.
- Fix: both cascodes on `vss`, a stronger restart inverter with XMRP1 at l=0.4u, 2 fF of wire load on `nrising`, and a hold of 1 pF instead of 1.2 pF before `fast` falls. `fast` then fell at 2.18 to 2.48 us over 30 samples at each crossing (`bias_startup`, commit b0b15a0).

### Restart after the last release at ss, wcs and 70 C
- Seen: in the whole run of commit b0b15a0, row `settle_ends` gave 2.55 us at slow with the detector pairs skewed up, against 2.5 us. The timer restarted at 1.42 us, 0.4 us after the ramp had ended.
- Cause: after the last reset released, `integ` fell 14 mV below `sense` and crept to the restart threshold. The integrator's gain of 50 referred to `integ` both XMZ's channel charge on `sense` and the drift of its load while the bias core still settled.
- Tried: a half-size dummy on `sense` cured the skewed case but restarted other samples late, up to 2.53 us at ss_bcs_hot, and with 25 fF of feedback it left the plain operating point without a solution at typ and fast. A dummy on `integ` as well gave 2.53 us at ss_bcs_hot.
- Fix: XCF from 10 to 25 fF, a gain of 20, with no dummy, and a hold of 0.9 pF instead of 1 pF before `fast` falls. `settle_ends` is 2.16 us at slow on the schematic, and `fast` falls at 2.16 to 2.47 us over 30 samples at each crossing (Crossings and corners).

### Brown-out at slow_cold does not re-arm
- Seen: a dip to 0.3 V for 2 us left `settle` low at slow_cold. The other three crossings re-armed, and `settle` fell again about 1.0 us after the dip.
- Cause: at 0.3 V and 0 C the detector's reference branch carries only picoamperes, so `detect` fell only from 0.36 to 0.23 V and `early` stayed low. The timer discharged only to 0.42 V.
- Fix: a brown-out sensor in bias_cgm. `held` keeps the last supply on 0.25 pF behind a PMOS diode in its own well, an inverter on `vdd` powered from `held` raises `brown` once `vdd` has fallen well below it, and XMRA pulls `detect` low with no bias current. `brownout_rearm` is met at typ, slow, fast and the four crossings, and `settle` falls 0.81 to 1.02 us after the dip (`bias_ramp` on commit cf4f5cf). A 20 mV step and 20 us of seeded 20 mV supply noise at the seven corners leave `brown` below 10 uV. The sensor draws a few pA.

### Whole-channel transient stopped at a logic edge
- Seen: a transient of the whole channel with steps of up to 0.1 us stopped on too small a timestep on a 50 us supply ramp at typ (28.4 us) and slow (36.2 us) and on a dip to 0.6 V at fast (1.8 us), reported at node `in` or `ncore`. The start-up testbench stopped the same way at typ at 0.94 us once the servo changed. The cells of commit d579c12 stopped as well.
- Cause: a NaN, not a stiff node. The inverter outputs of the restart one-shot and the sequence delays carried a few fF, so an edge moved less charge than the step control's tolerance and one step crossed a whole edge. The OSDI PSP model has no voltage limiting, so Newton drove those nodes to tens of volts, and the gate charge of the rise detector's loads carried the swing into `pcore`, and through `vbn`, `vbp` and `vbpc` into every block, until a MOS evaluation returned NaN, which ngspice keeps on every retry.
- Fix: 50 fF of MIM on each inverter output of the one-shot and the sequence, and the rise detector's loads on a diode of their own (`pload`, a copy of the core's XMN1 and XMP3, about 10 uA). Testbench `supply_events` runs both events to their end at typ, slow and fast on commit 43acd5c, with the idle supply 2.75, 1.92 and 3.97 mA after the ramp and `settle` falling 0.88, 1.12 and 0.63 us after its end, and at the four crossings on commit 04c738e, before the shorter settle timer. The same change let the plain operating point converge at typ again.

### Sequence late at slow after the edge loads
- Seen: with the edge loads, `fast` fell at 2.57 us at slow against the 2.5 us of row `fast_fall`. With the brown-out sensor alone it had reached 2.52 us at ss_bcs_hot.
- Cause: restarts come every 0.43 to 0.53 us while the supply rises, and where the last one lands after the ramp moves with small changes of timing, by up to one period.
- Fix: a settle timer of 1.0 pF instead of 1.25 pF, 0.4 us to its threshold. `fast_fall` is 2.00 to 2.46 us over the seven corners, `settle_fall_mismatch` 1.80 to 2.21 us over 30 samples at typ and slow, and `settle_ends` 1.82 to 2.44 us (commit cf4f5cf). The margin at slow is 44 ns, because the landing of the last restart is not designed.

## Start-up

The start-up testbench prints a release budget: each slow node's error 0.1 us after settle falls and at 3 us, against its value at 5 ms. Each attempt below is a whole `startup` run at typ, slow and fast, on the extracted gm_aux.

### Attempt 1, cells of commit 3de8ac6
- Change: the gm_aux ref half without megohm networks, settle 0.5 us later (timer capacitor 3.6 pF) so that `vbp` has settled, and the servo's fast-mode zero.
- Result: startup 357 us at typ, 475 at slow and 265 at fast. With the replica skewed by 2.8 mV, 376, 781 and 277 us.
- Budget: `vbp` 0.07 mV off at release, but `gpi` 11 to 30 mV, `ref` 2 to 7 mV and `vint` 47 to 190 mV off.

### Attempt 2, commit 18e3307
- Change: dc_replica diode-connected, `gpi` held on `gr` after settle falls, a stronger `gpi` switch and a regulator mirror that stays in range in boost.
- Result: startup 2.13 us at typ, 185 at slow and 65.5 at fast.
- Budget: `ref` and `gr` within 0.4 mV at release. Left: `gp` of tia_main 1.7 mV low at slow, `pg` of tia_aux 2 mV off at 3 us at slow, `vint` 19 mV off at 3 us at slow, and `gpi` drifting 1.4 mV after release at fast.

### Attempt 3, commit 9c5c6db
- Change: the `vbp` helper link opens 0.1 us after settle falls.
- Result: startup 2.24 us at typ, 184 at slow and 36 at fast. With the replica skewed by 2.8 mV (25 uA), 2.41, 215 and 45 us.
- Budget: the slow corner keeps `gp` 1.7 mV low, because the helper copy sits 1 mV from `vbp` there, and `pg` and `vint` as in attempt 2. At fast the servo's branches leave 2% last, at 36 us, behind the 1 mV drift of `gpi`.

### Analysis, open
- Slow: `gp` of tia_main is released 1.7 mV low and relaxes through 2.2 MOhm and 20 pF (44 us), which holds tia_main's branches outside 2% until 36 us. `pg` of tia_aux follows `sum` while the servo finishes in normal mode, and relaxes with the same 44 us. The servo's normal mode crosses at 110 kHz at slow, a time constant of 1.5 us, so `vint` is still 18 mV off at 3 us.
- Fast: the gate current of XMPI at 70 C drops about 1 mV across its 2.2 MOhm feed, so `gpi` drifts by that much over 88 us, and the servo carries it on branches where 2% is 4 to 6 uA.
- Typ misses by 0.24 us, on the servo's steered branches.
- The whole run on commit d071a41, after the noise fix of the servo's zero, gives 2.22, 185 and 36 us, and 2.69, 365 and 59 us skewed by 6.7 mV.
- Why the next fix does not fit here: the leakage drop needs a release node that carries the same drop (a replica gate with matched leakage per area behind a matched resistance), the helper needs a copy trimmed to 0.1 mV or a hold loop on `vbp`, and a faster normal-mode servo costs droop on the 31 ns pulse. Each is a new circuit with its own review, so the rows startup and startup_skew stay open with the figures above.

## Start-up, release at final values

The sequence of the section Start-up sequence of the architecture: local bias diodes for the gates of tia_main and tia_aux, gm_aux's boost ended on `boost`, gates and servo filters released when `settle` falls, the servo's fast mode ended when `fast` falls a hold later, and `settle` held while the supply still rises. The startup testbench prints each slow node's error 0.1 us after its release and at 3 us beside its share of one release budget, which `make release` takes from the model: 2% of the smaller steered branch at slow with a 3 sigma skew is 1.26 uA, split equally among nine nodes. Each attempt is a `startup` and `startup_ramp` run at typ, slow and fast on the extracted gm_aux.

### Attempt 1, commit 629a6ad
- Change: the first cut of each block. Local diodes on `vbn` with cascoded copies of the gate PMOS, feeds of 0.26 to 0.44 MOhm with more coupling for the same R C^2, dummy-compensated gate and filter switches, a fast pair that leaves the integrator mirror's current alone when it ends, and a rise detector that restarts the settle timer.
- Result: startup 11.6 us at typ, 28.4 at slow and 1.10 at fast. Skewed, 15.0, 37.2 and 1.10 us. After a 10 us ramp 1.12 and 1.00 us at typ and fast, after a 100 us ramp 0.96 and 0.84 us. The slow ramp run stopped on too small a timestep at node `in`.
- Budget at typ: `pg` -3.2 mV at release and -3.1 mV at 3 us, which holds tia_aux's own branches outside 2% until 11.6 us, `vint` -3.3 and -1.0 mV, `gpi` -0.46 and -0.54 mV. Every other node within 0.25 mV.
- Budget at slow: `gp` -2.0 mV, `gpi` -2.7 mV and `pg` -2.8 mV at release, while their diodes were within 0.34 mV, and `vint` -17.7 mV when `fast` fell at 2.33 us, -12.5 mV at 3 us. The steered branches were 26 uA off, 19 uA at 3 us.
- Budget at fast: every gate within 0.26 mV and `pg` -0.74 mV. The steered branches stayed within 1.5 uA, well inside their 4 to 6 uA, although the sum of the parts is 6 uA. The sum takes every part at its worst sign and counts `gp` twice, so it bounds the branches from far above.

### Attempt 2, commit 7818105
- Change: tia_aux's gate opens when `fast` falls, once the servo has acquired, and the cascode line's decoupling falls from 11 to 5.5 pF, which had left `vbpc` 9 mV off when `settle` fell at slow.
- Result: startup 2.60 us at typ, 38.9 at slow and 1.10 at fast. Skewed, 4.98, 38.9 and 1.10 us. After a 100 us ramp 1.36 us at slow. After a 10 us ramp 5 us or more at slow, and the typ and fast ramp runs stopped on too small a timestep at node `in`.
- Budget at typ: `pg` -2.1 mV at its release and -1.2 mV at 3 us, because tia_aux's diode node was dragged 1.8 mV by the coupling of `pg` to `sum` while its switch was still closed, `vint` -3.0 and -1.0 mV, `gp` -0.43 mV, `gpi` -0.58 mV. tia_aux's NMOS left 2% last.
- Budget at slow: `vbpc` and both diodes within 0.4 mV at release, yet `gp` -2.7 mV, `gpi` -2.9 mV and `pg` -2.6 mV. The gates lag their diodes while `settle` is high, because at slow both halves of each switch sit near threshold and `in` and `sum` still move. `in` sits 2.2 mV high as tia_main answers the low `gp`, and `vint` is -17.6 mV when `fast` falls.

### Attempt 3, commit 3064fee
- Change: the hold from `settle` to `fast` grows from about 0.2 to 0.35 us (1.2 pF on the delay node), so that the servo ends its acquisition and `sum` is final before tia_aux's gate opens. `fast` falls at 2.30, 2.46 and 2.24 us at typ, slow and fast.
- Result: startup 1.31 us at typ, 38.9 at slow and 1.24 at fast, met at typ and fast. Skewed by 6.7 mV, 1.31, 39.0 and 1.24 us. After a 10 us ramp 1.26, 5 or more and 1.15 us, after a 100 us ramp 1.15, 1.40 and 0.99 us.
- Budget at typ: `vint` -0.56 mV when `fast` falls and 0.21 mV at 3 us, `pg` -2.1 and -0.66 mV, `gp` -0.43 mV and `gpi` -0.58 mV. The steered branches are 1.9 uA off when `fast` falls and 0.5 uA at 3 us, inside their 4.1 uA.
- Budget at slow: unchanged at the gates, `gp` -2.7 mV, `gpi` -2.9 mV and `pg` -2.6 mV at release, and `vint` -8.0 mV when `fast` falls, -5.5 mV at 3 us. The steered branches are 13 uA off when `fast` falls and 9.8 uA at 3 us, against 2.6 uA.
- Budget at fast: every node within 0.5 mV, the steered branches within 0.9 uA.
- At typ the gates exceed their shares of the budget (0.007 to 0.013 mV) by thirty to sixty times while every branch is within 2%. The shares come from open-loop sensitivities, equal parts and `gp` counted twice, so they are far stricter than the branches need.

### Bound at slow, corrected
This note held that at slow the gates lagged their diodes by a fixed 2.6 to 2.9 mV through switches near threshold, and that only a switch fully on at slow could remove it. That does not hold. A transient of the cells of commit f1c0a72 at slow, read 5 ns before `settle` falls and 0.1 us after, shows each gate holding while its source moves:

| Node | before | after |
|---|---|---|
| tia_main `gp` | 548.22 mV | 547.99 mV |
| its diode `vbpm` | 549.09 mV | 550.26 mV |
| gm_aux `gpi` | 543.08 mV | 542.84 mV |
| its source `gr` | 543.67 mV | 545.28 mV |

- `in` still falls at 5.5 mV/us at slow when `settle` falls (1.7 mV/us at typ), with a time constant near 0.36 us (0.18 us at typ), so each coupling capacitor draws about 0.5 uA (`gp`) and 0.7 uA (`gpi`) through its switch from its source.
- The gate keeps the drop across the switch (about 0.9 to 1.8 kOhm) and the source (about 2.4 kOhm). Once released, the source recovers and the gate does not.
- So the error is the loaded source's drop, and it falls exponentially as the precharge loop gets faster. With sources of 66 to 177 Ohm at 2 MHz and precharge time constants of 45 to 67 ns at slow (section Start-up, fast and stiff precharge), `gp` and `gpi` are within 0.04 mV of their finals at slow 0.1 us after release, and `pg` within 0.16 mV, most of it its switch's charge.

## Start-up, fast and stiff precharge

Each AC-coupled gate is now precharged through a switch of about 0.5 to 1.2 kOhm from a source of under 0.2 kOhm at 2 MHz. In tia_main and tia_aux the local diode is regulated: a sense copy of the diode PMOS sinks a `vbn` copy into node `sn`, which carries the dominant pole, and a PMOS common source with an NMOS mirror sinks whatever the diode node needs, so the source is still the Vsg of one PMOS at its current. gm_aux's `gr` gets a stiff regulator with its dominant pole at `r`, and its boost is gone. Each attempt below is a `startup` and `startup_ramp` run on the extracted gm_aux (`signoff sim signoff/tia.toml startup startup_ramp`). Gate errors are read 0.1 us after each gate's release against its value at 5 ms, in the matched case.

The block testbenches `precharge_main` and `precharge_gm` (`benches/design.toml`) give these figures for the precharge of attempts 1 to 3, at typ, slow and fast:

| Gate | time constant (ns) | source at 2 MHz (Ohm) | step, loaded to free (mV) | phase margin loaded, free (deg) | switch charge (mV) |
|---|---|---|---|---|---|
| tia_main `gp` | 37.3, 61.1, 29.9 | 66, 74, 76 | 0.027, 0.027, 0.040 | 79.2 and 69.8, 85.8 and 72.3, 76.4 and 69.2 | -0.10, -0.13, 0.07 |
| tia_aux `pg` | 37.2, 67.0, 31.4 | 134, 149, 140 | 0.048, 0.052, 0.058 | 73.1 and 66.3, 83.3 and 69.1, 69.6 and 64.9 | -0.08, -0.21, 0.32 |
| gm_aux `gpi` from `gr` | 42.7, 45.2, 36.6 | 177, 177, 191 | 0.064, 0.073, 0.059 | 70.8 and 69.6, 74.2 and 75.7, 67.5 and 64.0 | 0.004, 0.031, -0.031 |

The new sources cost little noise. `make noise` on commit d579c12 gives 495.5, 461.3 and 540.0 uV rms at `outp - outn` at typ, slow and fast, 0.07%, 0.27% and 0.18% above commit 0f11adb, with tia_main's regulated diode the largest new term (14 to 19 uV in quadrature). The supply grows by 0.15 mA at typ, to 2.75 mA in the plain operating point of commit 55248b4 (testbench op), of which 10 uA is bias_cgm's new load diode.

The source impedance was read at 2 MHz only. The switch charge is the step across each coupling capacitor 0.1 us after the switch opens (for `gpi` the coupled step that `precharge_gm` prints).

### Attempt 1, commit d579c12
- Change: the precharge above, merged.
- Result at slow: startup 3.32 us, skewed 5.22 us, from 30.8 and 31.1 us. Typ and fast were not run on this commit.
- Gates at slow: `in` 0.05 mV, `gpi` -0.005 mV, `gp` -0.074 mV, `pg` 0.26 mV (0.71 mV with the replica skewed by 5.8 mV). The gates were no longer what held the row.
- What held it: the servo's steered branches were about 7 uA off when `fast` fell, against 2.6 to 3.3 uA, with `vint` -4.5 mV. The fast mode slewed the integrator from 0.62 `vdd` until 1.9 us and then settled with about 0.2 us, the tail of its proportional-integral loop. Shorting the zero resistor when `fast` fell took away the proportional part, about 2 mV on `vint`, and the normal mode removed the rest with 1.5 us per e-fold.

### Attempt 2, commit 7e364ff
- Change: seven parts of the integrator capacitor to `vdd` and two to `vss`, so `vint` powers up near 0.78 `vdd`, beside the 0.76 `vdd` where it ends at every corner.
- Result: startup 1.43 us at slow and 1.09 us at fast, skewed 1.43 and 1.09 us. The typ run stopped on too small a timestep at node `in` at 0.96 us. After a 10 us ramp 5 us or more at slow.
- Gates at slow: `in` 0.034 mV, `gpi` 0.012 mV, `gp` -0.032 mV, `pg` -0.18 mV, `vint` -0.15 mV. Steered branches within 0.38 uA.
- What held the ramp row: on a 10 us ramp the fast pair saturates while the supply rises and rails `vint`, which was still 0.11 V short when `fast` fell at slow. The split sets where `vint` starts only on a fast ramp.

### Attempt 3, commit 4896f5b
- Change: a preset of the integrator. While `boost` is high a 24 kOhm divider holds the capacitor at 0.76 `vdd`, and it is open at both ends once `boost` falls. The capacitor split goes back to six parts to `vdd`, as with the preset the start no longer depends on it and the 7 to 2 split had stopped the typ transient. bias_cgm's logic nodes get estimated wire loads.
- Result: startup 1.24, 1.44 and 1.12 us at typ, slow and fast. Skewed 1.24, 1.70 and 1.12 us. After a 10 us ramp 1.16, 1.32 and 1.17 us, after a 100 us ramp 1.10, 1.23 and 0.90 us. Every start-up row is met at every corner.
- Gates at typ, slow and fast: `in` 0.036, 0.035 and -0.11 mV, `gpi` -0.062, 0.009 and -0.23 mV, `gp` -0.035, -0.035 and 0.13 mV, `pg` -0.14, -0.15 and 0.045 mV, `vint` 0.08, -0.46 and 1.28 mV.
- Steered branches when `fast` falls: within 0.18 uA at typ, 0.86 uA at slow and 2.8 uA at fast, against 4.0, 2.6 and 5.8 uA. At fast the fast pair balances `outp - outn` about 1 mV from the normal pair, which the normal mode then removes.
- With the brown-out sensor, the edge loads of bias_cgm and its 1.0 pF timer (commit cf4f5cf), `startup` is 1.20, 1.46 and 1.01 us at typ, slow and fast, skewed 1.20, 1.46 and 1.01 us, after a 10 us ramp 1.05, 1.19 and 0.97 us and after a 100 us ramp 1.16, 1.36 and 0.82 us. The gates at slow are `gpi` 0.008 mV, `gp` -0.031 mV and `pg` -0.15 mV.
- Open: with the replica skewed by -5.8 mV, `pg` is -0.23 mV at slow (-0.25 mV on commit 4896f5b), and `pg`'s switch charge is -0.21 mV at slow and 0.32 mV at fast against 0.1 mV. The dummies take half the channel charge, while the share that reaches the gate falls with the edge rate and the corner. Scaling both dummies moves slow and fast in the same direction (0.35 of the switch gives -0.07 and 0.66 mV), so the best common size leaves about 0.24 mV at each. Both stand in `signoff/pending`.

## Testbenches

### Whole-circuit operating point
- Seen: Newton, gmin and source stepping fail on the whole circuit, and the default transient fallback of 10 us left the bias core off, with every current near zero.
- Cause, in part: the marginal supply detector above.
- Fix: Newton with gmin stepping first, then a transient of 10 us with 2 ns steps from a 1 us ramp (`optran 1 1 0 2n 10u 1u`). Longer transients of 5 ms with 1 us steps gave NaN or too small a timestep at some corners, and a series resistor between `settle` and bias_cgm made the servo bench fail, so the fast mode has its own bench with `settle` tied to `vdd`. Every bench that needs an operating point checks the supply current or the bias core and prints no figure if it is off. The startup bench keeps a 5 ms fallback, since its final values must be the dc ones.

### An op after a transient operating point
- Seen: a second `op` or `noise` after a transient operating point returned every node at zero, which gave a noise total of 65 uV with contributions above 100%.
- Fix: each analysis after the first starts from `reset`, which also drops the `optran` setting, so it is set again.

### Saves lost on reset
- Seen: the skewed start-up bench had no branch currents after its first reset.
- Fix: the saves are issued again after each reset.

### Start-up final values at slow
- Seen: the startup bench could take its final currents neither from Newton, which failed, nor from the transient fallback, which stopped on too small a timestep at slow. The fine transient also stopped at slow where `settle` falls, with 2 ns steps.
- Fix: the final currents come from the end of a 5 ms transient, 20 times the slowest gate network's time constant, and the bench gives no figure if any branch moved by 0.2% over its last millisecond. At typ this matched the operating point to 4 ppm. The long transient starts with 1 ns steps (0.1 ns with the skew), and the fine one runs with 1 ns steps. A repeat after an early stop does not help, since signoff rightly counts the aborted analysis as a failed run.

### Transient operating point ignores a PWL supply
- Seen: a supply written as `dc 1.2 pwl(0 0 1u 1.2)` gave an operating point at 0 V.
- Cause: the transient fallback takes the PWL value at time zero.
- Fix: the supply is a plain dc source for the operating point and is altered to the ramp afterwards.

### Peak time by an exact WHEN
- Seen: `meas ... when diff=peak` failed on the sampled maximum.
- Fix: the peaking time is the mean time of the samples equal to the maximum.

### Figure garbled by a warning on stderr
- Seen: in the whole run of commit b0b15a0, row `model_noise` failed at typ, since the servo's model testbench printed `offset_per_vt_xm2a` split by ngspice's gmin-stepping warnings.
- Cause: ngspice buffers stdout and not stderr, and both go to the same log, so a warning during an analysis can land inside a figure line still in the buffer.
- Fix: every model testbench keeps its figures in variables and prints them after its last analysis. The figures of all five were unchanged at the three corners.

### Vectors lost across plots
- Seen: `let` vectors of the first `ac` were gone once the second `ac` ran, and the same for `noise` and `op`.
- Fix: each bench keeps the plot name from `$curplot` and reads vectors as `{$plot}.name`.

### Noise analysis without data
- Seen: `noise` stopped with no data saved when the deck had restricted `save` to two nodes, and gave nothing with no ac value on the detector source.
- Fix: the noise runs come before the `save` of the transient, and the detector source has `ac 1`.

### Noise report on resistor parts
- Seen: `make noise` stopped on `onoise_total_n....nr1_body 1/f noise`, because the parser took the name to end at the first space.
- Fix: the name runs to the last `=`. A case with such names is in the unit tests.

### Offset of two nodes in meas
- Seen: `meas ... avg v(outp,outn)` is not a vector in a transient plot.
- Fix: the difference is a `let` vector first.

### Probes of a drawn block
- Seen: the gm_aux bench gave no value on the extracted gm_aux.
- Cause: its `@n.xdut.<device>[ids]` probes name schematic devices, which the extracted netlist renumbers.
- Fix: the bench reads node voltages only. The start-up bench takes gm_aux's current at its own supply ports.

### Layout script failures passed as success
- Seen: `make layout` exited 0 and left the old GDS when the script stopped on a capacitor that its trunks missed.
- Cause: `klayout -zz` ends with status 0 after `sys.exit` or an exception in the script.
- Fix: the script leaves with `os._exit(1)` and a message, and the target deletes the GDS first and fails if no new one was written.

### Two layout builds at once lost a kit file
- Seen: on a clean clone of commit 82258e3, CI stopped in gm_aux's faults, since the build of `layout_resistor_end_short` failed with no `/tmp/bondpad_code_pre.py`.
- Cause: as it loads, the kit's pycell library writes each preprocessed module to a file of fixed name in the temp folder, loads it and deletes it. When two klayout runs load it at once, as they can within signoff's run of gm_aux, one can delete the file that the other is about to load.
- Fix: every klayout run of the Makefile gets a temp folder of its own under `build/tmp`.

### Long start-up transient stopped at node in
- Seen: the 5 ms run stopped on too small a timestep at node `in` near the fall of settle, on the extracted gm_aux, and so did one offset sample at slow.
- Fix: supply points every 10 ns from 1.4 to 2.9 us, which hold the steps short there, and steps of at most 0.25 us in the long run.

### Plain operating point of the whole circuit failed at slow
- Seen: at a steady 1.08 V, Newton, gmin stepping and source stepping all failed, and ngspice's transient fallback of 10 us from zero stopped on too small a timestep.
- Cause: Newton from every node at zero reaches NaN in its first iterations at every corner. The stepping methods carry bias_cgm through its start-up sequence while the blocks follow vbp and settle through both their configurations, and at slow no step sequence got through. Each block converges alone.
- Fix: 17 nodesets of the working point, linear in the supply, in a file beside the top cell, included when `onechannel_tia` is given `supply`. The op testbench converges at typ, slow and fast with no transient.

### Servo testbench railed with its loop open
- Seen: with `corr` held at the level of `sum` and `outp` equal to `outn`, the servo's operating point put -90 uA into `corr`, and with `outp` following the corr current through a resistor it railed at 385 or -218 uA by the sign.
- Cause: the integrator has no defined DC state with its loop open.
- Fix: the servo's current reaches `sum` of a tia_aux through an inductor and `outp` follows that tia_aux through a 0.2 Hz filter. The servo then balances at 3 uA and 0.13 mV as in the channel, and the loop is open above a few Hz.

### Level copy carried the amplifier's noise into the servo
- Seen: the servo's output noise was 730 nA/rtHz at 1 kHz, which would be 0.37 mV at the output, where `make noise` gives 0.17 mV for the whole servo.
- Cause: `outn` was a copy of an open-loop tia_main output, which carries that amplifier's noise times its gain.
- Fix: the copy runs through a 0.2 Hz filter. The servo's noise at 1 kHz fell to 20 nA/rtHz.

### A perturbed operating point found the other state of bias_cgm
- Seen: 1 mV on XM4's threshold moved the servo's balance by 34 mV, and `outn` moved from 0.35 to 0.17 V, though no device of it changed.
- Cause: a plain operating point can leave bias_cgm's timer latch in either state, and this one came back with `settle` high.
- Fix: the model's block testbenches hold bias_cgm's own `settle` low with the blocks' one. XM4 then gives -0.85 mV/mV, against 0.85 for XM3.

### Plain operating point lost with the new precharge
- Seen: after the precharge of tia_main, tia_aux and gm_aux, the plain operating point of the whole circuit failed at slow, and at typ in loop_main, so `pm_main`, `pm_servo`, `op_supply` and `op_balance` gave no value there. A transient operating point settled normally.
- Cause: the nodesets of gm_aux's regulator were 150 to 180 mV off after its redraw, the bias nodesets were fitted at typ only, and at slow Newton also needed the rise detector and the sequence at their settled levels. At typ, `in`, the outputs and the two ends of loop_main's break had no nodeset, and iterates that left bias_cgm reached every block through `pcore` (section Whole-channel transient stopped at a logic edge).
- Fix: every nodeset fitted through slow, typ and fast from a transient start-up at each corner, with the detector, timer, rise detector and sequence nodes, `in`, the outputs and the feedback ends added. The plain operating point matches the transient one within 0.05% at each corner.
