Nanrail datasheet
=================

Nanrail is a rail-to-rail input and output buffer amplifier, delivered as a hard macro for SKY130 on the 5 V devices (``g5v0d10v5``). It runs from 3.0 to 3.6 V on ``vdd`` with a 1.62 to 1.98 V logic supply on ``vccd``, over 0 to 110 C, and drives up to 100 pF alone or in parallel with 300 ohm returned to mid-supply. The input stage holds its transconductance nearly constant from ground to ``vdd`` with N and P monitor pairs that move the tail currents between 4I and I, so the unity-gain frequency barely changes with common mode. A folded summing stage with replica-biased cascodes adds the pair currents and drives a class-AB common-source output. Two 2.35 pF capacitors from the output to the sources of the summing-stage cascodes compensate the loop, which keeps the unity-gain frequency nearly independent of the load current. A 6-bit current DAC in the summing stage cancels the input offset in 0.25 mV steps. Two 5-bit DACs trim the offset again near each rail, each passed by a gate only where the pair of the other rail is off, so the trimmed offset holds from ground to ``vdd``. The DAC reference follows the input gm over temperature, so the step, and with it the trimmed offset, barely moves from 0 to 110 C. The three codes are found once on the production tester.

You make a buffer by tying ``inn`` to ``out`` outside the macro. The macro is power-gated with ``pd`` between uses.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - ``vccd``
     - supply
     - 1.62 to 1.98 V
     - logic supply of the pin level shifters and ``cmp``
   * - ``inp``, ``inn``
     - input
     - 0 to ``vdd``
     - amplifier inputs
   * - ``out``
     - output
     - 0 to ``vdd``
     - output, high impedance while powered down
   * - ``vcm``
     - input
     - 0 to ``vdd``
     - common mode applied to both internal inputs while ``tm`` is high
   * - ``pd``
     - input
     - ``vccd`` logic
     - high powers every block down; the macro also stays down while ``vccd`` is absent
   * - ``tm``
     - input
     - ``vccd`` logic
     - high selects trim mode: inputs to ``vcm``, compensation out, ``cmp`` live
   * - ``trim[5:0]``
     - input
     - ``vccd`` logic
     - mid-supply trim code in two's complement, 0 gives no correction, -32 gives -8 mV, +31 gives +7.75 mV
   * - ``trim_high[4:0]``
     - input
     - ``vccd`` logic
     - trim code near ``vdd`` in two's complement, -16 gives -4 mV, +15 gives +3.75 mV, acting where the P pair is off
   * - ``trim_low[4:0]``
     - input
     - ``vccd`` logic
     - trim code near ground, the same range, acting where the N pair is off
   * - ``cmp``
     - output
     - ``vccd`` logic
     - high when ``out`` is above ``vdd``/2 in trim mode, low otherwise

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - ``vdd``
     - 3.0 to 3.6 V
   * - ``vccd``
     - 1.62 to 1.98 V, in any order with ``vdd``
   * - Temperature
     - 0 to 110 C
   * - Input common mode
     - 0 V to ``vdd``
   * - Load
     - up to 100 pF, alone or in parallel with 300 ohm to ``vdd``/2, up to 3 mA sourced or sunk

The macro was simulated only inside these ranges. No stress beyond them was simulated, so no absolute maximum ratings are given other than those of the PDK's 5 V devices themselves.

Electrical characteristics
--------------------------

Unless another run is named, every figure comes from the whole ``signoff run signoff/nanrail.toml`` of this revision named in the README. Every leaf of the macro (the bias, the trim reference, the input switches, the input stage, the summing stage, the output stage, both trim DAC cells and the control block) is simulated from its drawn layout, extracted with capacitance only, which the "source" column calls extracted. The routes between the leaves are not drawn yet, so each keeps an estimated wire load in the top netlist. The worst value over the tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C) and ff (3.6 V, 110 C, low R and C) corners is given unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - Unity-gain frequency
     - 100 pF, output held at mid-supply, mid-supply common mode, ss
     - 1.96 MHz
     - at least 1 MHz, goal 2 MHz (missed, a stretch goal)
     - extracted
   * - Unity-gain frequency
     - same, tt and ff
     - 2.52 and 3.20 MHz
     -
     - extracted
   * - Deviation of the unity-gain frequency
     - common mode from ground to ``vdd``
     - 16.0% (ff)
     - at most 20%
     - extracted
   * - Deviation of the input gm
     - input stage alone, ``signoff run signoff/nanrail_input.toml`` in the run named in the README
     - 13.7% (ff), 8.4% (tt), 6.0% (ss)
     - at most 20%
     - extracted
   * - Phase margin
     - 10 pF or 100 pF, common mode at either rail
     - 66.1 deg (ff, 100 pF, ground)
     - at least 50 deg
     - extracted
   * - Phase margin
     - 100 pF with 300 ohm to mid-supply
     - 68.7 deg (ff, ground)
     - at least 50 deg
     - extracted
   * - Phase margin under load current
     - 100 pF with 300 ohm, 3 mA sourced or sunk
     - 68.3 deg (ff, sourcing)
     - at least 50 deg
     - extracted
   * - Unity-gain frequency shift under load current
     - same, against the same load with no current
     - 14.5% (ss, sinking)
     - at most 20%
     - extracted
   * - Offset after trim, mid-supply
     - 3.3 V, 27 C, 30 mismatch samples
     - 0.16 mV
     - at most 0.5 mV
     - extracted
   * - Offset after trim, ``vdd`` - 0.3 V
     - same, all three codes set
     - 0.17 mV
     - at most 0.5 mV
     - extracted
   * - Offset after trim, 0.3 V
     - same
     - 0.14 mV
     - at most 0.5 mV
     - extracted
   * - Offset after trim, anywhere
     - common mode from 0.1 V to ``vdd`` - 0.1 V, same samples
     - 0.57 mV
     - at most 1.0 mV
     - extracted
   * - Move of the trimmed offset
     - from 27 C to 0 C and to 110 C at the codes found at 27 C, same samples
     - 0.24 mV
     - at most 0.5 mV
     - extracted
   * - Untrimmed offset, sigma
     - 30 mismatch samples
     - 1.92 mV
     -
     - extracted
   * - Trim step change over temperature
     - 0 C and 110 C against 27 C
     - 0.49% (tt)
     - at most 5%
     - model, from block runs at each corner
   * - Rail gate, mid-supply
     - current passed against the gate's reference
     - 0.17% (ff)
     - at most 1%
     - extracted
   * - Rail gate, at its trim point
     - same
     - 99.98% (ff)
     - at least 98%
     - extracted
   * - Rail gates, 10 mismatch samples
     - tt, mid-supply and trim points
     - 0.00004% and 99.99% or more
     - at most 1%, at least 98%
     - extracted
   * - Trim sequence
     - ``pd`` release to the last ``done``, three searches of 1.375 ms bits, d_cosim
     - 23.46 ms (tt)
     - goal 25 ms
     - extracted, and RTL
   * - Trim codes, d_cosim against operating points
     - 30 mismatch samples at tt, three codes each
     - 0 codes differ
     - 0
     - extracted, and RTL
   * - Wake-up time
     - 3.0 V, buffer at 1.65 V into a discharged 100 pF, settled to 5 mV, every code at either end
     - 4.39 us (ss)
     - at most 5 us
     - extracted
   * - Output headroom
     - sourcing 3 mA, ss, 3.0 V, 0 and 110 C
     - 0.174 V
     - at most 0.3 V
     - extracted
   * - Output headroom
     - sinking 3 mA, same
     - 0.132 V
     - at most 0.3 V
     - extracted
   * - Buffer tracking error
     - ramp from 0.1 V to ``vdd`` - 0.1 V in 1 ms, 100 pF
     - 0.20 mV (tt), 0.50 mV (ff)
     - at most 3 mV (tt), 5 mV
     - extracted
   * - Quiescent current
     - tt, every code 0
     - 0.648 mA
     - at most 0.8 mA
     - extracted
   * - Power-down current
     - ff, 3.6 V, 110 C, both supplies
     - 0.019 uA
     - at most 1 uA
     - extracted
   * - Supply current with ``vccd`` absent
     - ``pd`` low, ``vdd`` ramped up, 3.0 and 3.6 V
     - 0.027 uA (ff, 3.6 V)
     - at most 1 uA
     - extracted
   * - Output leakage with ``vccd`` absent
     - ``out`` pulled towards 3/4 ``vdd`` through 100 kohm
     - 0.003 uA (ss, 3.0 V)
     - at most 0.1 uA
     - extracted
   * - ``cmp`` trip point
     - distance from ``vdd``/2
     - 63 mV (ff, 3.6 V)
     - at most 100 mV
     - extracted
   * - Input noise density
     - 200 kHz, buffer at mid-supply, ``.noise`` of the ``model`` bench
     - 51, 54 and 53 nV/rtHz (tt, ss, ff)
     -
     - extracted, an estimate from ``.noise``
   * - Slew rate
     - buffer into 100 pF, step from 0.2 V to ``vdd`` - 0.2 V and back through 1 kohm, 20% to 80%, slower edge
     - 5.12, 3.41 and 9.57 V/us (tt, ss, ff)
     - at least 2.0 V/us
     - extracted
   * - Model against transistors
     - unity-gain frequency over the common-mode sweep
     - 9.4% (ff)
     - at most 10%
     - model against extracted
   * - Model against transistors
     - slew rate of the slower edge, same step
     - 12.2% (ff)
     - at most 10% (not met, in ``signoff/pending``)
     - model against extracted
   * - Bias error after a supply ramp
     - supply ramped over 100 us with ``pd`` low
     - 0.0008% (ss)
     - at most 5%
     - extracted
   * - Summing-stage margin out of triode
     - every device, input 0.1 V to ``vdd`` - 0.1 V, 3.0 and 3.6 V
     - 87.2 mV (ss, 3.0 V)
     - at least 50 mV
     - extracted
   * - Level-shifted control lines
     - distance from the rail that the pin asks for
     - 5 uV (ff)
     - at most 0.1 V
     - extracted

Supply current
--------------

The quiescent current is set by the beta multiplier's unit current, 8.6 uA at tt, which every tail, monitor, fold source and class-AB line mirrors, and most of it is the output stage's 406 uA. The unit current rises with temperature and falls with the poly resistance, so the supply current is highest at ff, 3.6 V, 110 C with low R: 1.16 mA there (``signoff sim signoff/nanrail.toml supply --corner ff`` of revision 0b9a51e, 0.98 mA before the drivers were raised for the phase margin at the low-RC crossings), against the 0.648 mA at tt that the limit holds. The limit applies at tt alone.

.. include:: currents.rst

Typical curves
--------------

The curves in this datasheet are made by ``doc/plots.py`` (``make plots``) from the output of ``make signoff`` and from extra ``signoff sim`` runs of the ``loop``, ``swing`` and ``wake`` benches into ``build/plots``. Those shown were made on the circuit of revision 95406a6, whose input stage, summing stage and DAC cells were simulated from their extractions and whose other leaves from their schematics, and the gm curve comes from the run of revision 008d858 on the same circuit. They were not remade with every leaf drawn, so where a curve and the table differ, the table gives the part as it is.

The unity-gain frequency dips where one pair hands over to the other, most at ff (deviation of the unity-gain frequency in the table), and lies flat where one pair works alone.

.. image:: ugf_vs_cm.png

The input stage's gm, taken alone with its fold nodes held where the macro holds them, dips in the same hand-overs (deviation of the input gm in the table).

.. image:: gm_vs_cm.png

On these curves the phase margin at mid-supply common mode stays above 56 degrees up to 100 pF at every corner (62 degrees with 300 ohm), and falls to 44 degrees into 220 pF at ff, beyond the rated load (extra ``signoff sim`` runs of the ``loop`` bench).

.. image:: pm_vs_load.png

.. image:: swing_vs_current.png

.. image:: offset_histogram.png

Dynamic response
----------------

A large step slews at the current of the steered input pairs over the two Miller capacitors. Where ``out`` enters the range near a rail in which one pair is off, that pair's monitor is off as well and the other pair carries its whole tail, so the second half of a large step slews faster than the first. The slower edge of a step from 0.2 V to ``vdd`` - 0.2 V into 100 pF slews at the rates of the table's slew rate row, slowest at ss, between 20% and 80% of the step (``slew`` bench).

A 2 ns input edge from 0.2 V to ``vdd`` - 0.2 V through 1 kohm reaches ``out`` through the input and Miller capacitances before the loop answers: ``out`` first moves 28 mV with a rising step into 10 pF at ss and 33 mV at ff (22 and 27 mV on a falling step), and 3.7 and 4.8 mV into 100 pF. It then slews on without swinging back past its start level at either corner and load; the swing back of 40 mV with a 35 ns period that the circuit before the faster loop showed at ss does not appear on the circuit of the faster loop, whose Miller switches were made three times wider against the inner loop's ring (note: gain margin with 3 mA into 10 pF); which change removed it was not run apart. A source resistance of 20 kohm cuts the first move to 2.7 mV into 10 pF at ss (3.0 mV at ff), and 50 kohm to 1.1 and 1.2 mV; an input edge of 30 ns cuts it to 1.2 and 1.4 mV, and 100 ns to 0.4 mV. The figures come from ``make ringing``, which runs the ``slew`` bench at ss and ff into 10 pF and 100 pF with each source resistance and edge (``signoff sim`` on the circuit of revision 95406a6, with the input stage, the summing stage and the DAC cells extracted), and failed no row. On that circuit a 50 kohm source or a 100 ns edge lowered the slew at ss into 100 pF from 3.83 to 3.46 and 3.38 V/us, still above the row's 2.0 V/us.

Power-down and wake-up
----------------------

While ``pd`` is high every mirror line is clamped to its rail, the beta multiplier and its start-up are stopped, both driver gates are pulled off, and ``out`` is high impedance. The macro also stays powered down while ``vccd`` is absent, because a weak pull-up on ``vdd`` holds the power-down state until a device driven from ``vccd`` releases it.

When ``pd`` falls, the start-up pulls the beta multiplier out of its zero-current state, the trim reference's own start-up follows, the mirror lines and the DAC lines charge, and the buffer slews and settles. The buffer reaches 1.65 V first, and the last millivolts follow the mid DAC's line, which charges from the trim reference once that has started. A buffer at 1.65 V into a discharged 100 pF settles within 5 mV of its final value within the wake-up time of the table, slowest at ss, 3.0 V, with every code at either end of its range.

At 3.0 V a common mode of 1.65 V lies in the upper hand-over, where the high rail DAC's gate passes part of its reference, so that DAC's line charges from that part alone and gives the last of its correction after the wake. With the end of the mid DAC's line it leaves ``out`` within 2.83 mV of its final value from 5 us after the release at ss (row ``wake_drift``, at most 3 mV at every corner).

A ``pd`` pulse as short as 100 ns is followed by a wake no slower than the first. The mid DAC's kick capacitor is emptied while the pulse lasts, so the next release kicks the DAC line as far as the first one, and the buffer settles within 5 mV in 4.18 us at ss (row ``wake_short_pd``, every code at either end). These figures come from the ``wake`` bench in the run named in the README, with every leaf extracted.

.. image:: wake.png

Production trim
---------------

Three codes are trimmed, each in two's complement. Code 0 gives no correction, and each step moves the input offset by about 0.25 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - Trimmed at (3.3 V, 27 C)
     - Acts
     - Range
   * - ``trim[5:0]``
     - ``vcm`` = ``vdd``/2
     - at every common mode
     - -8 to +7.75 mV
   * - ``trim_high[4:0]``
     - ``vcm`` = ``vdd`` - 0.3 V, ``trim`` held
     - where the P pair is off, near ``vdd``
     - -4 to +3.75 mV
   * - ``trim_low[4:0]``
     - ``vcm`` = 0.3 V, ``trim`` and ``trim_high`` held
     - where the N pair is off, near ground
     - -4 to +3.75 mV

Near ``vdd`` only the N pair works and near ground only the P pair, so the offset there differs from the mid-supply offset by about half the difference of the two pairs' offsets. Each rail DAC is fed from a gate in the trim reference: a small copy of the monitor pair of the other rail carries its whole tail wherever that pair conducts, and a copy of it, 1.15 times the rail reference, holds the gate shut. The gate opens as the pair of the other rail turns off, so the rail code comes in across the hand-over region and acts fully at its trim point. At mid-supply both gates are shut, and the mid-supply trim is as before.

Each code is found with the amplifier run open loop as a comparator. The search works on the offset-binary code (the sign bit inverted), starts at mid-code and keeps a bit while ``cmp`` is low. The tester sequence, with ``rtl/nanrail_trim_sar.sv`` or the tester itself running the search:

1. Apply ``vdd`` = 3.3 V and ``vccd`` = 1.8 V with ``pd`` high, then take ``pd`` low and wait at least 0.1 ms for the bias, the reference and the output to settle.
2. Drive ``vcm`` to 1.65 V through at most 1 kohm. ``inp`` and ``inn`` may stay where they are, because trim mode disconnects them.
3. Search ``trim[5:0]``: assert ``tm``, and for each of the six bits from the sign bit down set the bit under test over the bits already kept, wait at least 1 ms, and read ``cmp``. Keep the bit if ``cmp`` is low. Release ``tm``.
4. Move ``vcm`` to ``vdd`` - 0.3 V, wait 0.25 ms, and search the five bits of ``trim_high[4:0]`` in the same way, with ``trim[5:0]`` held.
5. Move ``vcm`` to 0.3 V, wait 0.25 ms, and search ``trim_low[4:0]``, with the other two codes held.
6. Write the three codes into the fuses or registers that hold them in the application.
7. Optionally measure the offset in a buffer connection at each of the three points to confirm it, at most 0.5 mV.

With the logic, ``point[1:0]`` selects the code that a ``start`` searches (0 mid, 1 high, 2 low, 3 ignored), the other two are held, and reset clears all three. A bit takes 11 cycles of the clock, and ``cmp`` is taken through two flip-flops at the end of each bit, so an 8 kHz clock gives a 1.375 ms bit with 1.125 ms for the amplifier to settle. The whole sequence in the ``cosim`` bench, from the release of ``pd`` to the last ``done``, takes 23.46 ms (tt). In trim mode the mid DAC adds half a step against the code, which centres the residual of all three searches.

With the compensation out in trim mode, ``out`` would run to a rail after each trial and pull both driver gates to the far end of their range, and the next trial would have to bring them back with the residual's current alone, about 80 pA for each uV. A clamp in the output stage stops ``out`` at 0.4 and 0.6 of ``vdd`` by feeding its excess into the far driver gate, so the gates stay within a few mV of balance. Its edges come from replicas on a divider, so they follow the ``cmp`` trip at ``vdd``/2 over supply, process and temperature. A decision from the far rail then moves about 0.041 pC into the driver gates and the Miller plates of the drawn output stage, and within the 1.125 ms of settling a residual as small as 0.46 uV is carried across the ``cmp`` trip (``deadband`` bench, row ``trim_deadband``, at most 0.5 uV). Without the clamp the same decision moved about 1 pC, which left residuals under 1.5 uV to the history of the search at a 10 ms bit. When ``tm`` is low the clamp's divider is open and its gates are held at the rails, so it draws no current and adds only a few fF to ``out`` and the driver gates in normal operation. In trim mode the divider draws 7 uA at 3.3 V.

The search logic is checked by a self-checking testbench around the model's trim transfer at all three points, 16576 cases over offsets beyond both ends of each range with DAC bit errors up to 5%, steps of 250 to 300 uV and the model bench's steps at ss and ff, held codes, reserved points and whole tester sequences, with no failure (row ``sar_bench``), and by a reset test in Icarus that reads no unknown output after reset from an unknown state (row ``sar_reset``). The PDK's stock OpenROAD flow places and routes it on sky130hd in 2,068 um2 (200 cells) with no routing or DRC violation. With a 20 ns clock and a 5% derate its worst slack is a hold slack, 0.77 ns at the slow corner and 0.17 ns at the fast corner (rows ``flow_route``, ``flow_slack_slow`` and ``flow_slack_fast``).

.. image:: trimmed_offset_vs_cm.png

Over the 30 mismatch samples the trimmed offset from 0.1 V to ``vdd`` - 0.1 V stays within the table's offset after trim anywhere (row ``offset_span``). On the curve above it is largest in the upper hand-over region, where the high gate opens a little later than the P pair turns off: the P sense pair holds its tail a little longer than its monitor, so that the gate stays shut at mid-supply at ss, 3.0 V, where the P side is already leaving its plateau.

Trim against temperature
------------------------

The DAC reference of all three DACs comes from the block ``nanrail_trimref``. It sums a current set by a gate-source voltage over a high-resistance poly resistor, which falls with temperature, and a copy of the beta-multiplier current, which rises. The weights make the step referred to the input, one DAC unit over the input gm, follow the input gm over temperature, so a trimmed part moves only by the offset's own drift.

.. image:: trim_step_vs_temperature.png

The ``model`` bench takes the step at each temperature as one DAC unit of the reference current, measured on the macro's transistors, over the model's input gm at mid-supply. From 27 C to 0 C and 110 C the step changes by at most the table's trim step change over temperature, most at tt (row ``trim_step_tc``, at most 5%).

Each of the 30 samples was trimmed at 27 C, and its mid-supply offset at the found codes measured again at 0 C and at 110 C (``trim`` bench, tt). The largest move is the table's move of the trimmed offset (row ``trim_drift_transistors``). The model moves a trimmed offset by the correction times the change of its step. For a part trimmed with the full 8 mV of correction it gives 0.04 mV over 0 to 110 C (row ``trim_drift_model``, goal 1 mV). It leaves out the drift of the untrimmed offset itself, which is most of the move that the transistors show.

Layout
------

Every leaf is drawn by a Magic script from the PDK's device generators and the row procedures in ``layout/rows.tcl`` (``make layout``), and each has its own sign-off configuration with DRC, LVS and one row simulated on its extraction. The rail DAC is placed twice. The leaves are not yet assembled into one macro, so the routes between them keep their estimated wire loads. In each DAC the unit sinks (0.42/12) form one array inside a guard ring, with dummies along every edge and a tap strip between the rows. Every set of units is point-symmetric about the bit-0 unit at the centre, so the sign bit, the lower bits together, the reference and the fixed side share one centroid, and a linear gradient leaves the major-carry step (code -1 to 0) at one step. The switches, the sign inverter, the clamp and the kick sit in two rows below the array, N and P, with the mid-supply DAC's kick capacitor beside them. Each DAC is held alone to its largest step between adjacent codes against its mean step, over 10 mismatch samples at each corner, with its reference fed from a source at its value in the macro at tt (655 nA for the mid-supply DAC, 328 nA for a rail DAC). The bench also prints the smallest step, which shows whether a transfer is monotonic.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Largest step
     - Limit
   * - ``nanrail_trimdac``
     - 31,622 um2
     - 1.58 (ss)
     - at most 2
   * - ``nanrail_raildac``
     - 16,319 um2
     - 1.36 (ff)
     - at most 2

Steps are in units of the mean step. They come from ``signoff run signoff/nanrail_trimdac.toml`` and ``signoff run signoff/nanrail_raildac.toml`` (row ``dac_step`` of the ``step`` bench) on the extracted layouts, in the ``.ci/run`` named in the README, and both ended SIGNOFF PASS.

.. image:: nanrail_trimdac_layout.png

The input stage takes 25,339 um2. Its N and P pairs, monitor pairs and sense pairs are drawn as ABBA rows (common centroid along the row) with dummies at the row ends, each group inside its own tap ring and each P group in a well of its own, and the P tail as w=12.5 halves in the row ``DAABBAABBAABBAAD`` within the latch-up spacing of its taps (note: P tail too far from its taps). ``signoff/nanrail_input.toml`` holds the stage alone to the deviation of its gm over the common mode (row ``gm_flat``), with the fold nodes held where the whole macro holds them.

.. image:: nanrail_input_layout.png

The summing stage takes 27,558 um2. Its top mirror is drawn as sixteen 15/8 devices, half units, in two rows (ABBAABBA over BAABBAAB) with dummies at the row ends and a tap strip between the rows, so the output group and the mirror-branch group share one centroid. The fold units (18.75/15) lie in two rows (ABBA over BAAB) inside a P-tap guard ring. The two N cascodes sit side by side in one row, each P cascode has its own well on its source (``fta`` or ``ftb``), and the level shift is interleaved with the class-AB NMOS that it copies. ``signoff/nanrail_sum.toml`` holds the stage alone to the current error of its top mirror. The ``sumfold`` bench turns every cascode off, holds the fold nodes, the driver gates and the mirror gate at the levels of the whole macro as a buffer at mid-supply, and compares the output group's current with the mirror-branch group's. On the extracted layout the error is at most 0.51% over 10 mismatch samples at tt against a limit of 1%; the row is held at tt, where the two unit groups are compared, because the corners move both groups alike. The figure comes from ``signoff run signoff/nanrail_sum.toml`` (row ``fold_match``) in the ``.ci/run`` named in the README, which ended SIGNOFF PASS.

.. image:: nanrail_sum_layout.png

The bias takes 14,355 um2 in four columns, each on a channel of the nets it uses, joined by metal4 straps: the beta multiplier and N references, the PMOS mirror and references, the clamps and start-up, and the class-AB P device in its own well. The beta multiplier's resistor is four segments of the PDK's 1.41 um device (l=13.31) between two dummies, its NMOS mirror is the row ``DDBBABBSD`` (xm1 at the centre of the row and of the four xm2 units) and its PMOS mirror the halves ``A B B A`` among the pb units. ``signoff/nanrail_bias.toml`` holds the leaf alone to the unit current on nb and pb after a 100 us supply ramp, extracted against its schematic in one deck (row ``bias_match``, at most 3%). Its own ``signoff run`` reads 0% at tt, ss and ff, with 8.64, 6.16 and 15.46 uA in a unit copy, and the current reaches 90% of its final value 53 to 56 us into the ramp. The area is over the 8,000 um2 budget (note: bias leaf over its area budget).

.. image:: nanrail_bias_layout.png

The trim reference takes 19,129 um2 in three columns: the N unit lines with the high-gate copy among the P sense drains, the P unit lines with the two weights across the middle and the low-gate copy among the N sense drains, and the loop resistor, four segments of the PDK's 0.69 um device (l=99.55) between two dummies. The 24 N units (nsl, psl and gl) and the P units (psl, idac, irh, gl and irl) lie in arrays about one centre, where each line of 11 units keeps one unit beside the centre, and each weight is two series halves drawn ``V B C W``. ``signoff/nanrail_trimref.toml`` holds the leaf alone to the change of its trim step, the DAC reference over 32 and over the input pairs' gm at mid-supply, at 0 C and 110 C against 27 C (row ``step_tc``, at most 5%), with the bias and input stage as schematic neighbours. Its own ``signoff run`` reads 0.87% (tt), 1.48% (ss) and 0.49% (ff). The area is over the 10,000 um2 budget (note: trim reference over its area budget).

.. image:: nanrail_trimref_layout.png

The output stage takes 9,224 um2 (106.6 x 86.3 um). The PMOS driver is one device of 13 fingers of 30/1 and the NMOS driver one of 8 fingers of 19.5/1, each from the PDK's generator with its own guard ring and its body strapped on both sides, so every finger lies within a few um of a tap while it carries up to 3 mA. The two Miller capacitors, 34.3 um squares of the PDK's MIM device, lie side by side with their bottom plates (metal3) on the switched side (``cp`` and ``cn``), metal4 over a fifth of each top plate (note: Miller capacitance raised by the extraction), and the trim-mode switches, each 60 um P device drawn as two 30 um fingers, beside them. The clamp's divider runs under the capacitors, ten ``res_high_po`` segments between two dummies. ``signoff/nanrail_output.toml`` holds the leaf alone to its PMOS and NMOS driver currents against a schematic copy in the same deck, with ``out`` at mid-supply and both gates at the macro's quiescent point of each corner (row ``drive_match``, at most 5%). The drawn fingers are the schematic's devices, so the row reads 0% to within 3e-6% at tt, ss and ff. With the leaf's planted fault applied, one finger's source left on ``out``, LVS fails, and the ``drive`` bench of that patched leaf read 7.69% at tt.

.. image:: nanrail_output_layout.png

The input switches take 1,117 um2 (24.2 x 46.0 um) as a leaf of their own, to sit beside the input stage's gates. The N switches lie in one row and the P switches in one well, each row mirrored about the ``vcm`` strips, so the ``inp`` and ``inn`` sides see the same wiring (21.4 and 21.5 fF on ``inp_i`` and ``inn_i``). ``signoff/nanrail_inswitch.toml`` holds the leaf alone to the resistance of one line's switches in buffer mode at mid-supply (row ``switch_ron``, at most 2 kohm): 0.59 kohm at tt, 1.01 kohm at ss and 0.51 kohm at ff.

.. image:: nanrail_inswitch_layout.png

The control block takes 9,404 um2 (68.6 x 136.8 um) in three banks. In each shifter row the ``vccd`` wells of its two shifters lie 2 um from a shared ``vdd`` well, the 5 V well spacing, so no ``vdd`` junction sits in a ``vccd`` well and no ``vccd`` device carries body bias. The ``cmp`` path's two ratioed inverters sit side by side with dummies at their outer sides, and the power-down hold keeps its pull-up's last device, its keeper, its release and its inverter in one row, because ``pd_hold`` rises on 0.8 uA and its wiring sets the shortest ``pd`` pulse that powers the macro down (note: short pd pulse lost on the drawn control block). ``signoff/nanrail_ctrl.toml`` holds the leaf alone to the distance of each shifted line from the rail that its pins ask for, with ``vdd`` ramped without ``vccd``, in trim and buffer mode and powered down (row ``shifted_lines``, at most 0.1 V): at most 6.7 uV, at ff.

.. image:: nanrail_ctrl_layout.png

Model
-----

The Python model in ``model/nanrail.py`` gives the input gm against common mode from the EKV law and the 4I/I tail currents, the unity-gain frequency as gm over the compensation capacitance with the second-pole correction, the offset sigma from the Pelgrom terms of the pairs, fold sinks and top mirror, the trim step against temperature, the rail gates against common mode, the rail DACs' correction through their gates, the white input noise, the slew rate of each edge of a large step and the wake-up time. Its parameters are fitted at each corner from block runs that the ``model`` bench makes itself at that corner, and at 0, 27 and 110 C: single devices of each geometry at three currents, off copies of the P pair and P monitor devices for their gate capacitance, the bias currents, the DAC reference and driver operating point of the macro, and one compensation capacitor. The model's rail gates take each sense pair as a copy of its monitor pair, so they read shut at mid-supply and open at the trim points at every corner, as the transistors do (rail gate rows of the table).

.. image:: model_vs_transistors.png

The two rows "model against transistors" of the table hold the model to the transistors in the unity-gain frequency over the common-mode sweep and in the slew rate of the slower edge. The model's offset sigma leaves out current-factor mismatch, and its noise leaves out flicker noise and the output stage. Its slew takes each pair and monitor at its own gates across the step, with the current that the off P devices' gates take as ``out`` moves. It leaves out the droop of the bias lines while the tails' drains swing near a rail (note: model slew from the pairs at balance). At ff the slew window opens while the N pair still conducts nothing, because its tail is draining the charge that the P monitor's common source dumped into it at the step, and a slew against the output level cannot tell whether that charge falls inside the window. The row ``slew_model`` stands in ``signoff/pending`` after three recorded attempts (note: model slew with the faster loop). Its wake-up time leaves out the trim reference's start-up and the DAC line.
