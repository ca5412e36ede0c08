Corner crossings
================

The locked corners hold process, temperature, supply and passives together: ss is slow, cold, at 3.0 V with high R and C, and ff is fast, hot, at 3.6 V with low R and C. The crossings below pull them apart. Every bench of ``signoff/nanrail.toml`` was run once at each crossing with the command ``make crossings`` (``signoff sim benches/crossings.toml`` with every bench and ``--samples 0``), outside CI, with the input stage, the summing stage and the trim DACs simulated from their extracted layouts and the other blocks from their schematics. A row that fixes its own supply or temperature (``wake`` at 3.0 V, ``swing`` at 0 and 110 C, ``sum_margin`` and the control rows at 3.0 and 3.6 V) keeps it at every crossing, and the table gives the worst of its points.

This file is written by ``doc/crossings.py`` from the run's ``values.csv``. Run ``make crossings`` and then ``python3 doc/crossings.py`` to remake it.

The rows of the benches in a later run replace those of the whole run: ``build/signoff/crossings_trim``, made again with the same corners after the trim-mode clamp took its gates from a divider. The clamp is off outside trim mode, so the other benches see the same circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``ugf_mid_slow``
     - at least 1 MHz
     - 2.12 MHz
     - 3.019 MHz
     - 3.092 MHz
     - 2.05 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.914 %
     - 13.7 %
     - 9.678 %
     - 14.65 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 2.12 MHz
     - 3.019 MHz
     - 3.092 MHz
     - 2.05 MHz
   * - ``pm_c``
     - at least 50 deg
     - 70.64 deg
     - 65.31 deg
     - 64.87 deg
     - 71.38 deg
   * - ``pm_rc``
     - at least 50 deg
     - 71.64 deg
     - 67.81 deg
     - 67.18 deg
     - 72.43 deg
   * - ``wake``
     - at most 5 us
     - 3.498 us
     - 2.461 us
     - 3.385 us
     - 2.646 us
   * - ``swing_high``
     - at most 0.3 V
     - 0.1384 V
     - 0.1682 V
     - 0.1838 V
     - 0.1291 V
   * - ``swing_low``
     - at most 0.3 V
     - 0.1085 V
     - 0.127 V
     - 0.1361 V
     - 0.1025 V
   * - ``iq``
     - at most 0.8 mA
     - 0.4927 mA
     - 1.087 mA, missed
     - 0.7527 mA
     - 0.6837 mA
   * - ``ipd``
     - at most 1 uA
     - 0.002905 uA
     - 0.01679 uA
     - 0.002806 uA
     - 0.01889 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.2682 mV
     - 0.5216 mV
     - 0.1407 mV
     - 0.1912 mV
   * - ``function``
     - at most 5 mV
     - 0.2682 mV
     - 0.5216 mV
     - 0.1407 mV
     - 0.1912 mV
   * - ``startup``
     - at most 5 %
     - 0.0006633 %
     - 0.0002265 %
     - 0.0005115 %
     - 0.0006245 %
   * - ``model_ugf``
     - at most 10 %
     - 4.494 %
     - 7.159 %
     - 7.225 %
     - 4.051 %
   * - ``wake_short_pd``
     - at most 5 us
     - 3.39 us
     - 2.331 us
     - 3.181 us
     - 2.509 us
   * - ``wake_drift``
     - at most 3 mV
     - 2.392 mV
     - 0.273 mV
     - 1.937 mV
     - 0.8668 mV
   * - ``pm_iload``
     - at least 50 deg
     - 74.14 deg
     - 63.28 deg
     - 63.32 deg
     - 74.21 deg
   * - ``ugf_iload``
     - at most 20 %
     - 13.23 %
     - 11.35 %
     - 11.33 %
     - 12.92 %
   * - ``pm_mid``
     - at least 55 deg
     - 70.75 deg
     - 57.76 deg
     - 57.78 deg
     - 71.17 deg
   * - ``gain_margin``
     - at least 10 dB
     - 17.51 dB
     - 12.92 dB
     - 13.89 dB
     - 18.98 dB
   * - ``gain_margin_rc``
     - at least 10 dB
     - 20.27 dB
     - 15.26 dB
     - 16.19 dB
     - 22 dB
   * - ``gain_margin_rails``
     - at least 10 dB
     - 20.61 dB
     - 23.17 dB
     - 21.91 dB
     - 20.71 dB
   * - ``sum_margin``
     - at least 50 mV
     - 86.39 mV
     - 103.1 mV
     - 92.55 mV
     - 91.62 mV
   * - ``slew``
     - at least 2 V/us
     - 3.42 V/us
     - 10.32 V/us
     - 7.269 V/us
     - 4.45 V/us
   * - ``slew_model``
     - at most 10 %
     - 2.836 %
     - 0.2142 %
     - 5.064 %
     - 8.186 %
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.004459 uA
     - 0.02069 uA
     - 0.00456 uA
     - 0.02067 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 8e-05 uA
     - 0.00507 uA
     - 0.00019 uA
     - 0.00516 uA
   * - ``shifters``
     - at most 0.1 V
     - 3e-06 V
     - 6e-06 V
     - 1.4e-05 V
     - 5.01e-06 V
   * - ``cmp_trip``
     - at most 100 mV
     - 45.01 mV
     - 54.02 mV
     - 45.01 mV
     - 54.02 mV
   * - ``rail_gate_closed``
     - at most 1 %
     - 3.483e-07 %
     - 0.1675 %
     - 0.01777 %
     - 0.1487 %
   * - ``rail_gate_open``
     - at least 98 %
     - 100 %
     - 99.98 %
     - 100 %
     - 99.97 %
   * - ``trim_step_tc``
     - at most 5 %
     - 3.446 %
     - 1.16 %
     - 3.117 %
     - 3.59 %
   * - ``trim_time``
     - at most 25 ms
     - 21.46 ms
     - 21.46 ms
     - 21.46 ms
     - 21.46 ms
   * - ``trim_deadband``
     - at most 0.5 uV
     - 0.3865 uV
     - 0.1874 uV
     - 0.3596 uV
     - 0.3654 uV

Rows missed at a crossing: ``iq``. A row missed here is mended, listed in ``signoff/pending`` with its figure, or, where the row is met at every locked corner, left with its cause in the notes under ``doc/notes/``.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The three searches ran at the crossing's own supply and temperature. The offsets are the circuit's own, with no mismatch, ``drift_mv`` is the move of the trimmed mid-supply offset to 0 C and to 110 C, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.03199 mV
     - 0.2046 mV
     - 0.05028 mV
     - 0.1395 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.03199 mV
     - 0.076 mV
     - 0.05029 mV
     - 0.1239 mV
   * - ``trim.offset_high_before_mv``
     - 0.103 mV
     - 0.3566 mV
     - 0.143 mV
     - 0.145 mV
   * - ``trim.offset_high_mv``
     - 0.103 mV
     - 0.2112 mV
     - 0.122 mV
     - 0.1309 mV
   * - ``trim.offset_low_before_mv``
     - 0.01013 mV
     - -0.1664 mV
     - 0.2121 mV
     - -0.1613 mV
   * - ``trim.offset_low_mv``
     - 0.01013 mV
     - 0.09467 mV
     - 0.2121 mV
     - 0.07225 mV
   * - ``trim.offset_span_mv``
     - 0.1041 mV
     - 0.4885 mV
     - 0.1524 mV
     - 0.2397 mV
   * - ``trim.drift_mv``
     - 0.0526 mV
     - 0.1334 mV
     - 0.1058 mV
     - 0.08467 mV
   * - ``cosim.code_error``
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - ``cosim.trim_time_ms``
     - 21.46 ms
     - 21.46 ms
     - 21.46 ms
     - 21.46 ms

Mismatch
--------

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 10.41% and 11.29% (tt sample 8), against at most 20%.
