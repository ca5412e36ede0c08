Design review
=============

The plan was reviewed before design work started, and a second reading of the plan added one case on the wake bench. Each row gives the failing case found, its severity, the fix taken into the design or the benches, and the test or run that now covers it. Where a run is named, it is a ``signoff sim`` or ``signoff run`` of ``signoff/nanrail.toml``. Rows 1 to 16 were first run on the schematic. Rows 17 to 27 come from the review of the whole circuit on transistors, and their runs simulate the drawn input stage from its extraction and the other blocks from their schematics. Rows 28 to 32 come from the review of the signed-off macro, rows 33 to 39 from the review of the plan for the trim near each rail and the faster loop, rows 40 to 44 and 48 from the review of the faster loop, the rail trim and the drawn summing stage and DACs at the corner crossings (its rows 38 to 42 and 50), rows 45 to 47 from the review of the plan to finish the macro (its rows 43 to 45), rows 49 to 52 from the same review's rows 46 to 49 on drawing the rest of the macro, and row 53 from reading the documents against the run named in the README. Runs of rows 28 to 48 simulate the input stage, the summing stage and the trim DACs from their extractions once these are drawn. "Not yet run" means that the covering test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Untrimmed offset. Folding devices at 5I and 0.35 V overdrive multiply their mismatch by about 2.2 at the input, so with small pairs sigma reaches 3 mV and a sample can fall outside the -8 to +7.75 mV trim range. Hand budget: sigma^2 = (sigma_N^2 + sigma_P^2)/4 + (gm,fold/gm,in)^2 (sigma_fold,P^2 + sigma_fold,N^2).
     - serious
     - Pairs of 80 um2 (N) and 144 um2 (P). Bottom fold sinks at 4I from four 225 um2 units (900 um2, 0.4 V overdrive). Top mirror 4 x 363 um2 a side (1450 um2) at about 0.5 V overdrive. The first cut had 590 um2 a side and gave a sigma of 2.69 mV over 30 samples at tt; the larger mirror gave 2.01 mV. No resistor degeneration.
     - ``trim`` at 30 samples prints ``offset_untrimmed_mv``; rows offset_untrimmed_sigma and offset_untrimmed_3sigma.
   * - 2
     - gm and UGF against common mode. At IC 4 to 5 a lone pair at 4I gives 1.12 to 1.15 times the mid-supply gm, and at ss the overlap window centres near 1.40 V.
     - serious
     - Pairs near IC 6 (N at 4.8 uA/sq, P at 1.5 uA/sq), P pair about 8% stronger than N. Both pairs measured on in the ``gm`` sweep at ss.
     - ``gm`` and ``ugf`` at tt, ss and ff in 50 mV steps.
   * - 3
     - A square-law model misses the transistors by 11 to 15% at the rails.
     - serious
     - EKV model with n from weak inversion, Ispec and a mobility factor fitted to gm at I and 4I, the Vdsat of the kit's model in the drain term, and the N pair's body effect, all per corner from the bench's own block runs.
     - ``model`` bench, row ``model_ugf`` at tt, ss and ff.
   * - 4
     - With the Miller capacitors out, a residual under about 2 uV can be decided differently in a transient with a 1 ms bit than at an operating point.
     - serious
     - 10 ms bit (100 cycles of 10 kHz in the first circuit, 10 cycles of a 1 kHz tester clock since the trim near each rail), ``cmp`` trips near vdd/2, smallest buffer residual printed. A 1 ms bit was tried for the three searches and decided a residual of about 1 uV differently. Note: trim decisions with a 1 ms bit.
     - ``trim`` prints ``residual_min_uv`` beside each sample's codes, and ``cosim`` prints its code difference on the same seeds (its own search reads ``cmp`` alone at the trials since CI's time grew, note: CI time with four blocks extracted).
   * - 5
     - 6 mS of output transconductance does not fit in 300 uA, and the driver gate capacitance was left out of the second pole.
     - minor
     - Drivers sized for about 330 uA with 2 x 3 pF of Miller capacitance.
     - ``loop`` at every corner and load.
   * - 6
     - Driver gates stay about 0.7 V from their rails, so a 0.2 V swing target cannot hold.
     - minor
     - PMOS driver 300 um and NMOS driver 120 um, both L = 1 um.
     - ``swing`` at ss, 0 and 110 C.
   * - 7
     - At ff, 110 C, 3.6 V the output-side cascode ends in triode.
     - minor
     - Cascodes at 1.2 uA/sq (low overdrive), fold sinks at 0.4 V.
     - ``buffer`` at ff, and row ``sum_margin`` since row 17.
   * - 8
     - At code -32 the DAC line charges late, so the output moves after the 5 us window.
     - minor
     - Wake runs at both end codes.
     - ``wake`` prints ``wake_us`` at codes -32 and +31.
   * - 9
     - With vdd up and vccd off, cross-coupled shifters keep a random state, so the macro can wake in trim mode.
     - minor
     - Single-ended ``pd`` shifter held in power-down by a weak pull-up, other shifters gated by it.
     - Rows ``vccd_off_current`` and ``vccd_off_output`` of the ``ctrl`` bench since row 24.
   * - 10
     - At ss, 0 C, vdd 3.6 V and vccd 1.62 V a shifter sized at the locked corners may not flip.
     - minor
     - Shifters sized for that crossing.
     - Row ``shifters`` of the ``ctrl`` bench at vccd 1.62 and 1.98 V and vdd 3.0 and 3.6 V at every corner since row 24.
   * - 11
     - A loop bench defaulting to 300 ohm reads about 80 degrees where the bare 100 pF gives 65.
     - minor
     - ``rl`` defaults to an open load, and the bench prints its load.
     - ``loop`` prints ``load_cl_pf`` and ``load_rl_ohm``.
   * - 12
     - Common-mode steps of 0.15 V can miss the hand-over ripple.
     - minor
     - Steps of 50 mV or less.
     - ``ugf`` and ``gm``.
   * - 13
     - Clock and reset were outside the one input vector of d_cosim.
     - minor
     - Clock, reset, start and ``cmp`` in one input vector.
     - ``cosim``.
   * - 14
     - A cleared trim register gave -8 mV.
     - minor
     - Two's complement at the pins, so 0 is no correction.
     - ``trim`` and ``cosim`` use pin code 0 as untrimmed.
   * - 15
     - The CPU time of the ``cosim`` bench left out its own operating-point search.
     - minor
     - Counted in the CI estimate.
     - CI wall time in the README.
   * - 16
     - The wake bench passes when the amplifier never wakes. With the bias stuck in its zero-current state, ``out`` stays near 0 V, is within 5 mV of that final value from the start, and ``wake_us`` reads near 0.
     - serious
     - The record runs 30 us after release and 30 us after a 100 ns ``pd`` pulse. Each wake is taken as its whole part of the record unless its final value lies within 20 mV of 1.65 V and is flat to 1 mV over the last 5 us of that part.
     - ``wake`` at every corner and both end codes.
   * - 17
     - Cascodes near triode at ff, 110 C, low R. ``xmpcb`` had 0.08 to 0.14 V across it, and the buffer tracked within 2.75 mV against 0.38 mV at tt. The ``opmargin`` bench read -284 mV of margin on ``xmpcb`` and -122 mV on ``xmpca`` at ff.
     - serious
     - ``casn`` and ``casp`` come from replica stacks of the fold unit and of the top mirror, each with a copy at 0.95 of its current under a cascode replica. Cascodes widened to 80/1 and 120/1. Smallest margin 64.7 mV (ff, 3.6 V) and 64.8 mV (ss, 3.0 V). Note: summing-stage cascodes in triode at ff, 110 C.
     - Row ``sum_margin`` (``opmargin.min_margin_mv`` at least 50 mV, vdd 3.0 and 3.6 V, every corner), and ``buffer`` at ff.
   * - 18
     - Miller compensation against load current. With 3 mA through 300 ohm at ss the single-device switches opened as ``pdrv`` or ``ndrv`` swung, one capacitor dropped out, and the UGF read 1.02 to 2.18 MHz.
     - serious
     - Transmission-gate switches first kept both capacitors in, but the UGF still moved by up to 56% because the output stage gain into 300 ohm is only 1.3 to 2.9. The capacitors now return to the cascode sources ``ftb`` and ``fbb`` (indirect compensation), with the trim-mode switches on the ``out`` side. Note: Miller capacitor dropping out under load current.
     - Rows ``pm_iload`` and ``ugf_iload`` at every corner.
   * - 19
     - Trim step against temperature. The DAC step referred to the input goes as I/gm, while the offset it cancels barely moves, so a trimmed part drifts.
     - serious
     - Measured, not changed. The three samples of largest untrimmed offset were trimmed at tt, 27 C and measured at 0 and 110 C at the found code. Note: trimmed offset against temperature.
     - ``make trimdrift`` (bench ``trimdrift`` of ``benches/crossings.toml``, outside CI) and the stretch row ``trim_drift_transistors``.
   * - 20
     - Residual on one side. The search kept codes whose trim-mode offset lay below zero, so the worst of 30 samples was a whole step (0.249 mV).
     - minor
     - Half a DAC unit on the fixed side in trim mode only. Note: trim residual on one side of zero.
     - Row ``offset_trimmed`` over 30 samples.
   * - 21
     - Trim range over process. With ff transistors and high resistors the step shrinks, and the range could fall short of mean plus three sigma.
     - minor
     - Measured at 3.3 V, 27 C with ff transistors and high R, and with ss transistors and low R. Note: trim range over process.
     - ``make trimrange`` (corners ``ff_high_rc_trim`` and ``ss_low_rc_trim`` of ``benches/crossings.toml``, outside CI).
   * - 22
     - ``cosim`` replay. A code replayed from the sampled ``cmp`` that differed from the pins only printed a line.
     - minor
     - The bench fails when the replayed code differs from the code on the pins.
     - Unit test ``test_cosim_replay_against_pins_fails``.
   * - 23
     - ``gm`` bench operating point. The fold nodes were held at vdd - 0.65 V and 0.5 V at every corner, while at ff, 110 C the summing stage holds them near vdd - 0.9 V and 0.7 V.
     - minor
     - The bench first runs the whole macro as a buffer at each common mode and copies the fold node voltages to the sources that hold the stage under test.
     - Row ``gm_flat`` of ``signoff/nanrail_input.toml`` on the extracted layout.
   * - 24
     - Control block checked only by block runs outside the project: ``vccd`` absent, the shifter crossing at ss, 0 C, vdd 3.6 V, vccd 1.62 V, and the ``cmp`` trip.
     - minor
     - Bench ``ctrl`` with four rows of the project's own configuration at vdd 3.0 and 3.6 V and vccd 1.62 and 1.98 V at every corner.
     - Rows ``vccd_off_current``, ``vccd_off_output``, ``shifters`` and ``cmp_trip``.
   * - 25
     - Tests on a fresh machine stopped with "No module named pytest", because only ``.ci/run`` installed the Python packages.
     - minor
     - ``make check`` installs, builds, runs both sign-offs, prints the pending list and runs the unit tests. ``make test`` installs first. ``.ci/run`` calls ``make check``.
     - ``.ci/run`` on a clean clone.
   * - 26
     - Corners between the locked ones: slow and cold at 3.6 V, fast and hot at 3.0 V, and passives against transistors.
     - minor
     - Every bench run once at each crossing after the changes of rows 17 and 18. Table of corner crossings in ``doc/crossings.rst``.
     - ``make crossings`` (outside CI). Row ``sum_margin`` runs vdd 3.0 V at ff and 3.6 V at ss in CI.
   * - 27
     - UGF flatness under mismatch was not known.
     - minor
     - The ``ugf`` bench on 10 fixed-seed samples at tt.
     - ``make mismatch`` (stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``, outside CI).
   * - 28
     - The datasheet's slew rate is the model's, 15 to 20% under the transistors (2.2 against 1.8 V/us at ss).
     - minor
     - The ``slew`` bench steps the buffer on transistors. The model's slew takes each pair and monitor at its own gates across the step, where the pair of one rail carries its whole tail once the other pair and its monitor are off, with the current that the off P devices' gates take as ``out`` moves. Note: model slew from the pairs at balance.
     - Rows ``slew`` and ``slew_model``. ``slew_model`` is missed in the run of revision 7378dfb, and after three recorded attempts stands in ``signoff/pending`` as out of reach for a model of slew against output level, because at ff the charge that the P monitor dumps at the step falls inside the slew window (note: model slew with the faster loop). Unit tests of ``slew_rate``, ``edge_slew`` and the model bench's slew and gate parsers.
   * - 29
     - A 2.6 V input edge of 2 ns rings at the start of the step with a 35 ns period, the inner-loop resonance of the indirect compensation. Gain margin 16.9 to 33.6 dB with no row.
     - minor
     - The ``slew`` bench prints the swing with the step and the swing back past the start of each edge. At ss ``out`` swings back 40 mV below its start about 50 ns after a 2 ns edge, and an edge of 100 ns or a source resistance of 50 kohm removes it, as the datasheet records. A gain-margin row at every corner and load is later work with the faster loop.
     - ``make ringing`` (outside CI). Rows ``gain_margin``, ``gain_margin_rc`` and ``gain_margin_rails`` at every corner, at least 10 dB.
   * - 30
     - The worst phase margin is at mid-supply common mode (67.7 deg at ff, 100 pF), where no row looks.
     - minor
     - Row ``pm_mid`` at mid-supply into 10 pF and 100 pF with no load current, at least 55 deg.
     - Row ``pm_mid``. Row ``pm_iload`` looks at mid-supply with 300 ohm and 3 mA.
   * - 31
     - The trim-mode half unit is 0.47, 0.47 and 0.43 of a unit at tt, ss and ff, so the residual sits about 8 uV off centre at tt.
     - minor
     - None. The rail searches keep the same half unit, so their residuals sit off centre by the same amount.
     - Rows ``offset_trimmed``, ``offset_trimmed_high`` and ``offset_trimmed_low``.
   * - 32
     - Systematic offset against common mode with no mismatch, 0.24 mV at tt and 0.88 mV at ff, 110 C with the common mode at vdd, and a step that grows 63% from ss, 0 C to ff, 110 C.
     - minor
     - Taken into the budgets of the rail trim and of the step over temperature. The rail codes are trimmed at tt and cancel the tt part.
     - Rows ``offset_span`` and ``trim_step_tc``; ``make crossings`` for the trimmed figures at the crossings.
   * - 33
     - Phase margin after the UGF change: a larger gm,in and a smaller Cc lower p2 against the UGF, and the margin at a rail could fall to 37 to 45 deg.
     - serious
     - p2 from the full pole-splitting expression at least 2.2 times the UGF, the output stage's gm raised alongside: drivers of 313 uA at tt and two Miller capacitors of 2.2 pF (raised to 406 uA and 2.35 pF for the low-RC crossings, row 40), Miller switches three times wider against the inner loop's ring (notes: phase margin at ff after the UGF was raised, gain margin with 3 mA into 10 pF).
     - Rows ``pm_c``, ``pm_rc``, ``pm_iload`` and ``pm_mid``.
   * - 34
     - Supply current: scaling the unit current at the beta multiplier scales every mirror by 4/3, about 0.83 mA.
     - serious
     - Only tails, monitors, fold sources and the output stage are scaled, through mirror ratios. The rail trim adds its own current to the measured total.
     - Row ``iq`` at tt with the rail trim in.
   * - 35
     - Rail gates open late and drift: at a sense copy of 1.4 times the reference the high gate opens only after the P pair has lost a third of its gm share, and sense tails on the beta multiplier against a reference on a new source move the ratio from 1.4 to 1.9 over temperature.
     - serious
     - Sense tails from ``nanrail_trimref``, 11 units against 2 of the reference and a copy of 1 in 5, so 1.1 by counted units at every corner and temperature. At ss, 3.0 V the P side leaves its plateau at mid-supply, so the P sense pair runs at a lower density than its monitor. Notes: high rail gate open at mid-supply at the slow corner, gate ratio from width-scaled mirrors.
     - Rows ``rail_gate_closed`` and ``rail_gate_open`` at every corner with 10 samples, and ``offset_span`` at tt with 30 samples.
   * - 36
     - The ss UGF of the first sizing comes to about 1.95 to 2.0 MHz once p2 is counted.
     - minor
     - Budget of 2.1 MHz from the full crossover: input pairs, monitors, sense pairs and tails at 1.25 times their current and width, Miller capacitors halved.
     - Stretch row ``ugf_mid_slow_stretch``, missed at ss in the run of revision 7378dfb, in which the output stage is simulated from its extraction.
   * - 37
     - Sense pairs at a tenth of the monitors add 7.5% of input gate area.
     - minor
     - A twentieth of the monitors' gate area: 3.7% of the input gate area.
     - ``signoff run signoff/nanrail_input.toml``, row ``gm_flat`` on the drawn stage with the sense pairs.
   * - 38
     - A larger unit current moves the inversion coefficient and each hand-over edge about 60 mV towards mid-supply at ss, 0 C, 3.0 V.
     - minor
     - Pairs, monitors, sense pairs and tails are widened 1.25 times with their current, so their inversion coefficient holds.
     - Rows ``ugf_flat``, the input stage's ``gm_flat`` and ``offset_span``.
   * - 39
     - Step budget against drift budget: 8% on the step is 0.64 mV for a full correction, over the 0.5 mV drift budget.
     - minor
     - DAC reference from ``nanrail_trimref``, a sum of a gate-source voltage over a resistor and the beta-multiplier current, weighted so the step stays within 3% at tt.
     - Rows ``trim_step_tc`` at every corner, ``trim_drift_model`` and ``trim_drift_transistors``.
   * - 40
     - ``pm_mid`` read 51.4 deg at the crossing of ss transistors with low R and C at 3.0 V and 51.6 deg at ff with low R and C at 3.0 V, into 100 pF at mid-supply, with 11.4 and 10.8 dB of gain margin there. The UGF follows 1/(R C) and a right-half-plane zero near 25 MHz, from the top mirror's delay on the common-mode current of the hand-over, does not.
     - serious
     - Miller capacitors 8% larger (2.35 pF each) and the class-AB copies narrower, so each driver carries 406 uA at tt in place of 313 uA. Note: phase margin at the low-RC crossings.
     - ``make crossings``, recorded in the corner crossings table. Rows ``pm_mid``, ``gain_margin``, ``gain_margin_rc`` and ``gain_margin_rails`` at tt, ss and ff, ``iq`` at tt, and the stretch row ``ugf_mid_slow_stretch`` at ss.
   * - 41
     - ``rail_gate_closed`` read 4.83% at the slow, low-RC crossing at 3.0 V, where the P sense pair carries only 88% of its tail at mid-supply.
     - serious
     - The high gate's copy is 1.15 times its reference in place of 1.1, in the trim reference. Note: high rail gate open at mid-supply at the slow corner.
     - ``make crossings``. Rows ``rail_gate_closed``, ``rail_gate_open`` and their mismatch rows, and ``offset_span``.
   * - 42
     - The device comments gave 12 uA for the beta-multiplier unit, 15 uA for an input tail unit and 425 uA for the drivers, where an operating point reads less. The supply current at ff, 3.6 V, 110 C reaches 0.98 mA, while the limit is set at tt.
     - minor
     - Every figure in the device comments checked against an operating point at tt, 3.3 V, and the budgets of the plan that assume a 12 uA unit checked against it (note: device comments against the operating point). The datasheet's current table is written by ``doc/currents.py`` from the ``currents`` bench, and the datasheet gives the supply current at ff, now 1.16 mA with the drivers of row 40.
     - ``signoff sim signoff/nanrail.toml currents --corner tt --schematic`` and ``python3 doc/currents.py``. Row ``iq`` at tt.
   * - 43
     - After a ``pd`` pulse of 100 ns the wake took 4.78 us at ss, because the trim DAC's kick node fell only through its weak device.
     - minor
     - The kick node's pull-down is 0.42/1, which empties it within the 42 ns that ``pdh`` is high at ss (note: trim DAC kick lost after a short power-down).
     - Row ``wake_short_pd``, the ``wake`` bench pulsing ``pd`` for 100 ns after the first wake. ``make crossings``.
   * - 44
     - At ss, 3.0 V after wake, the high gate's DAC line kept charging for 20 us and ``out`` drifted 3.8 mV after the reported wake, against the comment that the rail DAC line needs no kick.
     - minor
     - Comment corrected in ``cells/gen_trimdac.py``. Most of the drift is the mid DAC line while the trim reference starts (note: late drift after wake from the rail DAC line).
     - Row ``wake_drift``, at most 3 mV from 5 us after release.
   * - 45
     - A decision from the far rail must move about 1 pC into the driver gates, so a 1 ms bit leaves residuals near 1 uV to the search's history, and the 10 ms bit still left a dead band near 1.5 uV.
     - serious
     - Trim-mode clamp of ``out`` into the far driver gates, which holds ``out`` near ``vdd``/2 and the gates near balance, and no current or load when ``tm`` is low. The charge falls to 0.025 pC, and the bit is 1.25 ms (note: trim decisions from the far rail).
     - Row ``trim_deadband`` at the 1.375 ms bit (note: dead band with the output stage extracted), on the ``deadband`` bench from the far rail at the three trim points.
   * - 46
     - The dead band against ``cosim_code``: about 1.4 decisions fall inside each uV of dead band over the 90 searches of the 30 samples, so the row held only by the draw of the samples.
     - serious
     - Dead band under 0.5 uV at the bit in use, and the clamp seen in the same way by the operating-point search (its balance moves 0.2 uV).
     - Rows ``trim_deadband``, ``cosim_code`` over the 30 samples, and ``trim_time``.
   * - 47
     - CI time: ten cycles a bit at a faster clock keep the clock edges, so the ``cosim`` transient does not shrink with the bit.
     - serious
     - The tester program's gaps shortened with the clock, and the clock kept analog, because an event-domain clock left the two sessions of a sample up to 26 uV apart. The clock drives its line directly with 4 us edges, so the time step no longer falls to nanoseconds at each corner, and a sample's transient takes about 40% fewer time points (note: CI time with four blocks extracted).
     - The ``.ci/run`` time in the README (22.8 minutes, revision 81192ed).
   * - 48
     - The cascode gate references ran a replica at 0.95 of a unit, under two sigma of the small replicas' mismatch, so a sample could put ``casp`` hundreds of mV low and both P cascodes into triode, and ``sum_margin`` ran without mismatch.
     - serious
     - Replicas at 0.9 of their current with larger current sources, so the ratio's sigma falls from about 3% to 0.8% (note: cascode gate references under mismatch).
     - Rows ``sum_margin_mismatch`` (30 samples at tt) and ``sum_margin_mismatch_ss`` (10 samples at ss), and ``trim_drift_transistors``.
   * - 49
     - Interleaved ``res_high_po`` segments each add a head (255 ohm at 1.41 um, 390 ohm at 0.69 um), which moves the bias and loop currents unless the body is resized. The PDK's generators draw only the device's fixed widths, so neither the bias resistor (w=1) nor the trim reference's (w=0.5) could be drawn as written.
     - minor
     - Both schematics take the drawn segments of the fixed-width devices (four of 1.41 um, l=13.31, in the bias and four of 0.69 um, l=99.55, in the trim reference), each body set for the former current at tt (8.64 uA and 5.0 uA). The trim reference's weights became series halves so that they can be drawn about one centre (note: trim reference weights in halves).
     - Rows ``bias_match`` and ``step_tc`` of the two leaves' own configurations, and the macro's ``startup`` row and ``model`` bench at tt with both leaves extracted.
   * - 50
     - Wire loads between leaves. Each drawn leaf carries its own wiring in its extraction, but the routes between leaves are in none, and the estimates of ``fta`` and ``fba`` had been dropped once both their ends were drawn. The assembled macro's LVS fails on ideal elements in its netlist.
     - serious
     - Every route between leaves keeps its estimate in ``cells/nanrail.spice``, ``fta`` and ``fba`` again (40 fF each), and the new routes of the input switches (``inp_i``, ``inn_i``, 20 fF each) and of ``tmh`` and ``tmh_b`` (60 fF each). Moving the estimates into a bench include sized from the top-level extraction waits for the top level to be drawn.
     - In part: every row of ``signoff/nanrail.toml`` with every leaf extracted and the estimates in place, in the ``.ci/run`` named in the README. The top-level extraction, its LVS and the ``ugf``, ``loop`` and ``wake`` runs on it are not yet made.
   * - 51
     - One shared well in ``nanrail_ctrl`` would forward-bias ``vdd`` junctions into a ``vccd`` well or put 1.6 to 2.0 V of body bias on the ``vccd`` devices.
     - serious
     - Each shifter row has its ``vccd`` wells 2 um from the shared ``vdd`` well (the 5 V well spacing), and the ``cmp`` inverters lie side by side with dummies at their outer sides. A planted fault that draws one ``vccd`` well as a ``vdd`` well is caught by LVS.
     - ``signoff run signoff/nanrail_ctrl.toml``: DRC, LVS, its fault and its row ``shifted_lines`` at tt, ss and ff; the macro's ``shifters``, ``cmp_trip`` and ``vccd_off_*`` rows with the block extracted.
   * - 52
     - The input switches must sit at the input stage's gates while the rest of the control block sits by the logic pins.
     - minor
     - The switches form a leaf of their own, ``nanrail_inswitch``, both rows mirrored about ``vcm`` so that the two lines see the same wiring (``inp_i`` 21.4 fF against ``inn_i`` 21.5 fF in its extraction). Its place beside the input stage is fixed when the top level is drawn.
     - ``signoff run signoff/nanrail_inswitch.toml``: DRC, LVS and its row ``switch_ron`` (at most 2 kohm) at tt, ss and ff.
   * - 53
     - Datasheet prose, its model and trim tables, and this column gave earlier runs' figures as the README's run.
     - minor
     - Figures from that run or a named run, or withdrawn.
     - No test. Figures read against the README's table.
