Design review
=============

The plan was reviewed before design work started, and a second reading of the plan added one case on the wake bench. Each row gives the failing case found, its severity, the fix taken into the design or the benches, and the test or run that now covers it. Where a run is named, it is a ``signoff sim`` or ``signoff run`` on the schematic. "Not yet run" means that the covering test does not exist yet.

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
     - ``gm`` and ``ugf`` at tt, ss and ff in 40 mV steps.
   * - 3
     - A square-law model misses the transistors by 11 to 15% at the rails.
     - serious
     - EKV gm/Id model fitted per corner.
     - Not yet run (the model and its bench are not built).
   * - 4
     - With the Miller capacitors out, a residual under about 2 uV can be decided differently in a transient with a 1 ms bit than at an operating point.
     - serious
     - 10 ms bit (100 cycles of 10 kHz), ``cmp`` trips near vdd/2, smallest decision residual printed.
     - ``cosim`` and ``trim`` print ``residual_min_uv`` beside each code.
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
     - ``buffer`` at ff. An operating-point table at ff is not yet kept.
   * - 8
     - At code -32 the DAC line charges late, so the output moves after the 5 us window.
     - minor
     - Wake runs at both end codes.
     - ``wake`` prints ``wake_us`` at codes -32 and +31.
   * - 9
     - With vdd up and vccd off, cross-coupled shifters keep a random state, so the macro can wake in trim mode.
     - minor
     - Single-ended ``pd`` shifter held in power-down by a weak pull-up, other shifters gated by it.
     - Block run of ``nanrail_ctrl`` with vccd at 0 V (outside CI). No sign-off bench yet.
   * - 10
     - At ss, 0 C, vdd 3.6 V and vccd 1.62 V a shifter sized at the locked corners may not flip.
     - minor
     - Shifters sized for that crossing.
     - Block run of ``nanrail_ctrl`` at the crossing (outside CI).
   * - 11
     - A loop bench defaulting to 300 ohm reads about 80 degrees where the bare 100 pF gives 65.
     - minor
     - ``rl`` defaults to an open load, and the bench prints its load.
     - ``loop`` prints ``load_cl_pf`` and ``load_rl_ohm``.
   * - 12
     - Common-mode steps of 0.15 V can miss the hand-over ripple.
     - minor
     - Steps of 40 mV or less.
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
     - The record runs 60 us after release. ``wake_us`` is taken as the whole record unless the final value lies within 20 mV of 1.65 V and is flat to 1 mV over the last 5 us.
     - ``wake`` at every corner and both end codes.
