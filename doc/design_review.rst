Design review
=============

1. Result
---------

The plan was reviewed against the requirements before the first circuit. Each
finding below was worked through a concrete case and is held as a failing case,
the fix taken into the design, and the bench or run that covers it. A second
reading of the plan added the findings R2-1 and R2-2. R2-1 was reproduced on the
transistors at the typical corner before its fix, and R2-2 is covered by the
measurement of the load-step figures at every corner.

The table lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Enable at any corner with 1 mA. The feed-forward replica lags the
       output ramp by many times its threshold, so its pull-up fights the whole
       start-up and the last 0.8 V takes far longer than 30 us.
     - high
     - The boost is gated off from EN rising until UV first falls and the
       sense current has settled (the arm latch).
     - startup bench, every corner
   * - 2
     - Enable at fast and 85 C, 3.6 V, no load. The pass device sources
       hundreds of mA, VOUT overshoots by 100 to 300 mV and OV stays set for
       about 1 ms.
     - high
     - A replica slice of the pass device limits the output current during
       start-up (33 mA at typical, 17 to 47 mA over the corners). The limit is
       bypassed once UV has stayed low for about 30 us, so it cannot starve
       the loop near dropout. The driver's pull-up boost sources about 210 uA.
     - startup bench prints the no-load overshoot and the peak inrush
   * - 3
     - 10 mA, 10 mOhm, slow and -40 C. The feedback node's pole and the
       extra feed-forward gain take the phase margin below 45 degrees.
     - high
     - A 1 pF MIM capacitor across the upper divider resistor, the EA gain set
       by a resistor ratio, and a feed-forward stage with no small-signal gain at
       rest (its comparators sit at the rails).
     - loop bench, every load and ESR at every corner
   * - 4
     - PSRR at slow and -40 C, 2.2 V, 10 mA. With 0.4 V across it the pass
       device's gm x ro falls near 3 and the rejection to 35 to 41 dB.
     - high
     - The pass device is 3000/0.5 um, which keeps gm x ro at 14 at 10 mA
       and 0.4 V (slow, -40 C), and the gate is VIN-referenced. That alone gave
       39 dB, so a lag section in the EA's load adds about 8 dB of gain at
       10 kHz.
     - psrr bench at slow_cold
   * - 5
     - 10 mA at typical. A 10 MHz gate pole on the pass gate needs more
       current in the driver's output stage than its budget.
     - medium
     - The replica slice's drain is the driver's diode, so the output stage
       current follows the load (1/150 of it).
     - loop bench at 10 mA, iq bench
   * - 6
     - Load step at typical. After the step the EA leaves VOUT about 17 mV
       from its old value, above a 15 mV feed-forward threshold, so the
       feed-forward stays engaged.
     - medium
     - Superseded by C1: the thresholds now sit below the dip that the EA path
       alone leaves, and the high-pass of the coupled sense, not the threshold,
       ends the boost.
     - loadstep bench prints the settling time after each edge
   * - 7
     - Accuracy rows with the EA at 30 dB. Load and line regulation and the
       balance drift sum to 2.03% worst case.
     - medium
     - EA gain 32 dB set by a resistor ratio, balance point placed near 1 mA.
     - accuracy bench, 30 samples at three temperatures
   * - 8
     - Dropout row at slow and both temperatures. The row is read near
       VIN = 1.9 V, where a VIN-referenced node cannot drive an NMOS pull-down.
     - medium
     - The pull-down is an NMOS mirror from a ground-referenced diode, and the
       bias runs down to 1.9 V.
     - dropout bench, every corner and both temperatures
   * - 9
     - EN low, or a dead bias, with VDIG present. The comparator outputs float
       and PG can read 1.
     - medium
     - The window's output stage forces PG = 0, UV = 1 and OV = 0 while EN
       or bias-good is low.
     - window bench with EN low; the sequencer bench's dead-bias part; the
       testmode bench
   * - 10
     - iq bench read shortly after enable. After a start-up overshoot the pass
       device is off while the capacitor feeds the internal load, so the current
       reads low.
     - medium
     - The iq bench starts from a preset VOUT and voids its run unless VOUT
       moved by less than 0.1 mV over its last 100 us.
     - iq bench
   * - 11
     - Model agreement at any corner. A purely small-signal model misses the
       large-signal undershoot by -80 to +270%.
     - high
     - The model bench settles the regulator, steps the forced VOUT and fits
       the path from error to pass current (delay, lag, settled current of
       each step, slow part), then predicts the undershoot by the charge
       balance on the output capacitor, with the boost as it fires.
     - model bench, every corner, against the extracted-core load step
       (-1.6 to +4.6% in the CI run of commit 71ecf15)
   * - 12
     - The whole sign-off run. The plan gave no CPU estimate, and its claim
       that the mismatch rows run at every corner was wrong.
     - medium
     - Runs are planned by count, and the mismatch rows run at the typical
       corner only.
     - CI time of each landing
   * - R2-1
     - Re-enable with VOUT still near 1.8 V and almost no load. The filter
       node, left near VOUT in sleep, reads as a deep dip once the stage is
       armed, and the boost drives VOUT 0.6 V high for milliseconds.
     - high
     - The replica and filter are gone with C1. In sleep the coupled sense
       source is held at ground, and the arm latch waits after enable until
       the sense current is back above its dip threshold.
     - own rows reenable_overshoot_noload and reenable_overshoot_1ma
       (startup bench)
   * - R2-2
     - Load step. The feed-forward boost can drive the pass device past the
       new load current, and the rebound after the rising edge lies outside
       both the undershoot and the overshoot figures.
     - medium
     - Both figures are taken over the whole record: each edge is held to the
       level before it, so a rebound counts as overshoot.
     - loadstep bench, with its measurement tested in tests/test_measure.py

2. Review of the first circuit
------------------------------

The first transistor-level circuit was reviewed by reading its netlists and
the waveforms of its sign-off run, and by running further cases at nine
corners. Every row had been met on the schematic. The table lists the findings
with the repair and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - 0.1 to 10 mA step with 100 ns edges, every corner and both ESR ends.
       The error amplifier and the driver alone hold the dip to 13 to 22 mV,
       under the 25 mV thresholds, so the feed-forward path never fired.
     - high
     - The sense device's replica and filter were replaced by a capacitor
       from VOUT to the sense source, which a fixed current feeds, and the
       thresholds now sit near 7/8 and 1.06 of the rest current. The boost
       fires on both edges. It fires a few hundred ns into the edge, after
       the error amplifier's output has made a tenth of its move, so it does
       not move the pass gate ahead of the error amplifier (section 4).
     - loadstep bench (boost counts and delays), own rows ffwd_boost,
       ffwd_rest, undershoot_mismatch and overshoot_mismatch;
       studies/ffwd_removed.sh for the figures without the path
   * - C2
     - 1 Ohm short on VOUT after regulating. The output current is 43 to
       80 mA against the plan's 25 mA ±30%, and the start-up inrush peaks at
       64 to 108 mA.
     - medium
     - No row holds the limit, so the repair comes with the soft-start and
       current-limit work. The README states both figures.
     - short bench (printed figures, no row), startup bench
   * - C3
     - A deck that starts from the DC operating point with a current-source
       load converges on VOUT = 3.55 V (enabled, fast and 85 C) or -0.8 V
       (disabled), where the divider's model voids the run.
     - low
     - The README tells an integrator how to start the macro in simulation.
     - README, section on simulation
   * - C4
     - make typ on a fresh clone printed one figure for a run that holds a
       start-up, a load step and a line step.
     - low
     - The regulate bench's post step also prints the start-up time, the dip
       and rise of the load step and the line-step excursion, and make typ
       writes a plot of VOUT into build/.
     - make typ; tests/test_measure.py

3. Review of the feed-forward change
------------------------------------

The repair of C1 changes the plan's feed-forward section, so it was reviewed
by a reviewer who had no part in it and had the specification, the plan and
the change. The reviewer worked the cases of mismatch at rest, the end of the
boost against the high-pass, start-up and re-enable, and others it chose, in
simulation on the schematic. The table lists its findings as it showed them,
with the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Re-enable after 40 us of sleep with no load: the stage armed during
       the bias start with the sense current at zero, and the pull-down boost
       drove VOUT 394 to 467 mV high at the three corners.
     - high
     - The dip flag reads as a dip in sleep, and a precharge brings the
       sense source up before the stage may arm.
     - own row reenable_overshoot_noload (startup bench), every corner
   * - F2
     - 1 Ohm short, then release: the stage stayed armed and the pull-up
       boost held VOUT 536 mV low 60 us after the release.
     - high
     - UV rising disarms the stage.
     - own row short_recovery (short bench), every corner
   * - F3
     - Slow, -40 C, 3.6 V, 1 mA, at rest: the boosts alternated in a limit
       cycle of 13.7 mV peak to peak. At 10 mA the boosts fought the end of the
       start-up ramp.
     - high
     - The stage arms only after UV has been low for some 40 us and with the
       sense current between its thresholds.
     - own row ffwd_rest_startup (startup bench), every corner; the crossing
       run at slow, -40 C and 3.6 V
   * - F4
     - Falling load edge: the pull-up boost did not fire at the fast corner,
       and missed in 7 of 30 mismatch samples at typical.
     - medium
     - The coupling capacitor was doubled to 40 pF by a second MIM layer in
       the same area.
     - own row ffwd_boost, every corner and both ESR ends
   * - F5
     - A supply step of 0.4 to 1.4 V in 1 us fires a boost of 0.2 to 0.7 us
       with no load edge, because the PMOS references lag VIN. VOUT moved by
       4 to 11 mV.
     - low
     - Not fixed: no row holds a line transient this fast, and the regulate
       bench's 1 us line step of 0.4 V showed no boost in the review.
     - regulate bench (line step)

The reviewer found no boost at rest over 300 mismatch samples of the block at
each of the three corners, with the rise side 3.0 to 3.1 sigma and the dip side
4 sigma or more from firing. The fixes above left the thresholds as reviewed.

4. Review of the second-release change
--------------------------------------

The findings D1 to D5 of the first release's review and the finding E1 of the
review of the second-release plan (for its sections 13 and 14) were worked in
this change. Before the transistors were final, one reviewer with no part in the
change read the current-mode fast path and the current limit against the
requirements and ran its own cases on the schematic (findings R1 to R5). The
current-mode path was then drawn, missed the phase margin on the extracted core
and was held back (doc/failures.rst, entry 42), so the findings on it are kept
for its next attempt. The table lists each finding with its fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - 0.1 to 10 mA step, extracted core. The comparator boost fires 380 to
       431 ns after the rising edge, after the dip's lowest point.
     - high
     - Not fixed in this release. A current-mode class-AB path
       (doc/failures.rst, entry 42) acted within 45 to 100 ns and cut the dip on the
       schematic, but on the extracted core it still lagged the error
       amplifier by 4 to 27 ns and took the phase margin to 20 deg at 1 mA.
       Its attempts are doc/failures.rst entries 34 to 42, and the own rows
       ffwd_lead, undershoot_target, overshoot_target, settle_rise and
       settle_fall are listed in signoff/pending.
     - own rows ffwd_lead, ffwd_boost, undershoot_target, overshoot_target
   * - D2
     - The same step dipped 25.1 mV at fast_hot against 14.7 mV at tt.
     - medium
     - Traced (doc/failures.rst, entry 33): the error amplifier's output
       cascode runs in triode at light load at ff and 85 C. The repair goes
       with the fast path's next attempt, and was made in the next change
       (section 5, G4).
     - loadstep bench at fast_hot
   * - D3
     - The whole CI took 39 minutes.
     - medium
     - The accuracy transient's step may grow to 200 ns, and the load step's
       mismatch samples run a 130 us record (doc/crossings.rst, run-time
       comparisons). DC operating
       points were tried for the accuracy rows and voided a third of the runs
       (doc/failures.rst, entry 43).
     - CI time of each landing, README section 2
   * - D4
     - 1 Ohm short: 19 to 52 mA settled. Start-up inrush 24 to 104 mA.
     - medium
     - Current limit from a sense finger with its drain on VOUT, its source
       drop compared by a common-gate pair with a VREF-over-R threshold
       (README section 1.2). The same limit now holds the inrush. The
       soft-start that brings it under 25 mA is the next step and is listed in
       signoff/pending.
     - own rows short_current and short_recovery; the short bench prints the
       start-up inrush
   * - D5
     - The core's drawing helpers repeated in four scripts.
     - low
     - layout/lib.tcl holds them, and every block script sources it. The GDS
       of the refactor alone XORed empty against the previous build.
     - make layout, signoff/core.toml
   * - E1
     - A reference ramped from zero leaves the NMOS pair without current for
       most of the ramp.
     - high
     - Not in this change: the soft-start comes with the trimmed reference,
       on the feedback side as planned.
     - listed in signoff/pending
   * - R1
     - The limit's V-to-I loop rang at 8.45 MHz at every load (vfl 0.85 to
       1.69 V, 26 mV peak to peak on the gate), seen with a 0.5 ns step and
       hidden by the benches' 10 ns steps.
     - high
     - A 0.5 pF Miller capacitor from d2 to vfl (doc/failures.rst, entry 38).
     - the same 0.5 ns run, quiet after the fix; the loop bench
   * - R2
     - Short at fast_hot with the current-mode path: its pull-down held the
       VIN current above 400 mA for 650 ns, past the limit.
     - medium
     - A clamp on its drive once the limit acts, kept with that path
       (doc/failures.rst, entry 39). The first release's pull-down boost in
       this release adds at most 20 uA at the gate.
     - short bench (supply_peak_ma printed)
   * - R3
     - ffwd_boost of the current-mode path at fast_hot and 0.2 Ohm: no
       pull-up action on the schematic, and a pull-up peak of 26 uA against
       the plan's 200 uA.
     - medium
     - Kept for that path's next attempt (doc/failures.rst, entry 36).
     - own row ffwd_boost
   * - R4
     - The start-up inrush reaches 31 mA at fast_hot against the plan's
       25 mA, with no row.
     - medium
     - The soft-start is the next step. It is listed in signoff/pending, and
       the short bench prints the inrush.
     - short bench
   * - R5
     - slow_cold, rising edge: VOUT takes 1.5 to 1.9 us to come within 5 mV,
       against 1 us. The tail follows the error amplifier's lag section (pole
       near 15 kHz, zero near 48 kHz).
     - low
     - Not fixed: moving the lag doublet trades the supply rejection at
       slow_cold, which holds 46 dB against 45 dB. The own rows settle_rise
       and settle_fall are listed in signoff/pending.
     - own rows settle_rise and settle_fall

5. Review of the current-limit release
--------------------------------------

The release with the current limit was reviewed on a clean clone with an empty
HOME. The reviewer reran the run that voided accuracy_low, measured the noise
of the kit's poly resistors in .noise, read the netlists of the limit, the
driver and the held-back current-mode path, ran the held-out cases at nine
corners on the extracted core, and ran the accuracy bench at -40 C on 150
further draws of mismatch. The table lists each finding with its repair and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Accuracy bench, tt at -40 C, mismatch sample 3. One time step at
       82.43 us put the nodes between the drawn segments of the error
       amplifier's load at ±2e4 V and the EA output above VIN, and
       accuracy_low read -236% (doc/failures.rst, entry 45).
     - high
     - Each res_xhigh_po resistor of the core is drawn as one straight,
       unbroken body (the EA's RL and lag resistor, the limit's R1), so no
       node hangs only on poly bodies. accuracy_low leaves signoff/pending
       and reads -0.94% in the clean-clone run of 61653dd.
     - accuracy bench in CI; two further draws of 90 runs and 150 samples at
       -40 C outside CI (README, section 2.4)
   * - G2
     - Output noise at 10 mA. The res_xhigh_po body is silent in .noise, so
       the divider's 80 kOhm (about 17 uVrms at VOUT) was missing from the
       estimate.
     - medium
     - The model adds the thermal noise of the divider, the EA's load and
       its lag resistor, from their values at the corner and their gain to
       VOUT (README, section 2.3).
     - noise row (model); tests/test_model.py, 80 kOhm gained by 1.5 at
       27 C is 54.6 nV/√Hz
   * - G3
     - EN low, fast_hot. The limit's V-to-I stage leaked 1.79 uA from VIN
       through the threshold resistor and R1 (stretch limit 1 uA).
     - medium
     - An NMOS switch opens R1 while disabled and a PMOS shorts its ends
       (doc/failures.rst, entry 48). The shutdown current reads 0.0055 uA at
       fast_hot in the clean-clone run of 61653dd.
     - stretch row shutdown at fast_hot
   * - G4
     - 0.1 mA at fast_hot. The EA's output cascode ran in triode and the
       static load regulation read 13.8 mV against 5.1 mV at tt.
     - medium
     - A split diode beside the driver's mirror diode floors the input
       device's current at light load without raising the driver's gain
       (doc/failures.rst, entry 49). The load shift reads 3.6 to 5.2 mV and
       the dip at fast_hot 14.3 mV in the clean-clone run of 61653dd. With
       the smaller dip the first release's dip comparator no longer fires at
       fast_hot, and ffwd_boost is listed in signoff/pending.
     - own row load_regulation (model bench), every corner; ea_gain
   * - G5
     - Loop bench with the current-mode path armed, 1 mA: 20 to 25 deg of
       phase margin.
     - high
     - Not in this change. The path stays held back, and its next attempt
       takes the dead zone of the plan's section 13.1 with the own row
       ffwd_pm_shift, which is not yet written.
     - not yet run; ffwd_pm_shift on the loop bench with that path
   * - G6
     - The whole CI took 25.8 minutes against the 20 minutes that the drawn
       blocks of the next releases need.
     - low
     - Not cut in this change. The README states the measured CI time, 72
       minutes on a shared machine in the run of 61653dd, which misses the
       aim.
     - CI time of each landing
   * - G7
     - 0.1 mA, -40 C: in some mismatch samples the pull-down boost fired at
       rest and pumped VOUT up.
     - high
     - Both boosts are gated by the error amplifier's demand, and the
       pull-down scales with it (doc/failures.rst, entries 50 to 52).
     - own rows accuracy_hold, ffwd_rest_accuracy

6. Review of the dead-zone plan and the repairs
-----------------------------------------------

The plan for the fast path's next attempt and the repairs of G1 to G4 were
read against the netlists and the measured figures, with no simulation. The
table lists each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - A dead-zone path with the first attempt's sensing first moves the gate
       100 to 160 ns into the edge, after the EA's first tenth.
     - high
     - Taken into the plan for the next attempt (sense lag, opening and
       charging budgeted at 36 to 44 ns). Not built in this change.
     - not yet run; own row ffwd_lead, listed in signoff/pending
   * - H2
     - The dip is measured from the level before the edge, so the settled
       shift from 0.1 to 10 mA is part of it.
     - medium
     - The settled shift is held by its own row.
     - own row load_regulation; undershoot_target, listed in signoff/pending
   * - H3
     - A 40 Ohm overload at slow_cold opens an unbounded pull-down that
       bypasses the limit.
     - medium
     - Applies to the dead-zone path, which is not built. The present
       pull-down boost is 20 uA at the gate. The short bench's 40 Ohm case
       comes with that path.
     - not yet run; short bench with the next fast path
   * - H4
     - The EA's load moved to res_high_po drifts against the res_xhigh_po
       bias resistor by 2 dB over temperature.
     - medium
     - RL and R_B stay res_xhigh_po. The runaway is cured by the drawing
       (G1).
     - ea_gain on the extracted core at every corner
   * - H5
     - A 443 um res_high_po load would lower the EA's output pole by its
       sidewall capacitance.
     - medium
     - Not applicable: RL stays a 60 um res_xhigh_po body, the same length
       of poly as the segments it replaces, whose model carries its
       capacitance to the substrate.
     - loop bench
