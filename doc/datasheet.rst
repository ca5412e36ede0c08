Nanrail datasheet
=================

Nanrail is a rail-to-rail input and output buffer amplifier for SKY130 on the 5 V devices. It runs from 3.0 to 3.6 V on ``vdd`` with a 1.62 to 1.98 V logic supply on ``vccd``, over 0 to 110 C. The input stage holds its transconductance nearly constant from ground to ``vdd`` with N and P monitor pairs that move the tail currents between 4I and I, so the unity-gain frequency barely changes with common mode. A folded summing stage adds the pair currents and drives a class-AB common-source output, compensated by two 3 pF Miller capacitors that return to the sources of the summing-stage cascodes. A 6-bit current DAC in the summing stage cancels the input offset in 0.25 mV steps.

You make a buffer by tying ``inn`` to ``out`` outside the macro. The pins are listed in the README.

Electrical characteristics
--------------------------

All figures come from one ``signoff run signoff/nanrail.toml`` of this revision, unless another run is named. The input stage is simulated from its drawn layout, extracted with capacitance only, and the other blocks from their schematics with junction areas and estimated wire loads. The worst value over the tt, ss and ff corners is given unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Unity-gain frequency
     - 100 pF, common mode at mid-supply, ss
     - 1.24 MHz
     - at least 1 MHz
   * - Unity-gain frequency
     - same, tt and ff
     - 1.58 and 1.98 MHz
     -
   * - Deviation of the unity-gain frequency
     - common mode from ground to ``vdd``
     - 14.1% (ff)
     - at most 20%
   * - Phase margin
     - 10 pF or 100 pF, common mode at either rail
     - 62.7 deg (ff, 100 pF, common mode at ground)
     - at least 50 deg
   * - Phase margin
     - 100 pF with 300 ohm to mid-supply
     - 75.2 deg
     - at least 50 deg
   * - Offset after trim
     - 3.3 V, 27 C, mid-supply, 30 mismatch samples
     - 0.14 mV
     - at most 0.5 mV
   * - Untrimmed offset, sigma
     - same
     - 1.57 mV
     -
   * - Wake-up time
     - 3.0 V, buffer at 1.65 V into a discharged 100 pF, settled to 5 mV, codes -32 and +31
     - 1.33 us (ss)
     - at most 5 us
   * - Output headroom
     - sourcing 3 mA, ss, 3.0 V, 0 and 110 C
     - 0.226 V
     - at most 0.3 V
   * - Output headroom
     - sinking 3 mA, same
     - 0.173 V
     - at most 0.3 V
   * - Quiescent current
     - tt, trim code 0
     - 0.427 mA
     - at most 0.8 mA
   * - Power-down current
     - ff, 3.6 V, 110 C, both supplies
     - 0.0098 uA
     - at most 1 uA
   * - Buffer tracking error
     - ramp from 0.1 V to ``vdd`` - 0.1 V in 1 ms, 100 pF
     - 0.38 mV (tt), 0.52 mV (ff)
     - at most 3 mV (tt), 5 mV
   * - Unity-gain frequency shift under load current
     - 3 mA sourced or sunk through 300 ohm with 100 pF, against the same load with no current
     - 56.3% (ss, sinking)
     - the project's own bar of 20%, not met
   * - Phase margin under load current
     - same
     - 72.9 deg (ff)
     - at least 50 deg
   * - Supply current with ``vccd`` absent
     - ``pd`` low, ``vdd`` ramped up, 3.0 and 3.6 V
     - 0.012 uA (ff, 3.6 V)
     - at most 1 uA

.. image:: ugf_vs_cm.png

The unity-gain frequency dips where one pair hands over to the other. At ss, 0 C the overlap of the two pairs is narrowest, and mid-supply sits between the two dips.

Power-down and wake-up
----------------------

While ``pd`` is high every mirror line is clamped to its rail, the beta multiplier and its start-up are stopped, both driver gates are pulled off, and ``out`` is high impedance. The macro also stays powered down while ``vccd`` is absent, because a weak pull-up on ``vdd`` holds the power-down state until a device driven from ``vccd`` releases it.

When ``pd`` falls, the start-up pulls the beta multiplier out of its zero-current state, the mirror lines and the DAC line charge, and the buffer slews and settles.

.. image:: wake.png

Trim on the tester
------------------

The trim code is two's complement on ``trim[5:0]``. Code 0 gives no correction, and each step moves the input offset by 0.25 mV, from -8 mV at -32 to +7.75 mV at +31. The code is found once with the amplifier run open loop as a comparator:

1. Power the macro with ``pd`` low and hold ``vcm`` at ``vdd``/2.
2. Assert ``tm``. Both internal inputs then connect to ``vcm``, the Miller capacitors are switched out, and ``cmp`` shows whether ``out`` is above ``vdd``/2.
3. Search the offset-binary code (the sign bit inverted) from the top bit down. Set the bit under test, wait 10 ms, and keep the bit if ``cmp`` is low.
4. Apply the final code, release ``tm``, and store the code in the chip's own trim memory.

The logic in ``rtl/nanrail_trim_sar.sv`` runs this search from a 10 kHz clock with 100 cycles a bit. A bit period of 10 ms is needed because, with the Miller capacitors out, ``out`` is moved only through the drivers' gate-drain capacitance, and a residual of a few microvolts takes milliseconds to carry it past ``vdd``/2.

The DAC step follows the bias current, while the offset that it cancels barely moves with temperature, so a trimmed part drifts by a fraction of its correction. Over the 30 mismatch samples at tt, trimmed at 27 C, the offset at the found code moved by up to 0.77 mV at 110 C and 0.21 mV at 0 C (``make trimdrift``, extracted input stage). The range covers the untrimmed spread at the process crossings as well. No sample of 30 ended at an end code with ff transistors and high resistors, or with ss transistors and low resistors (``make trimrange``).

The plots are made by ``doc/plots.py``, which runs the ``ugf`` and ``wake`` benches through ``signoff sim`` (``make plots``).
