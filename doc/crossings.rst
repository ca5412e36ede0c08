Corner crossings
================

The locked corners hold process, temperature, supply and passives together: ss is slow, cold, at 3.0 V with high R and C, and ff is fast, hot, at 3.6 V with low R and C. The crossings below pull them apart. Every bench of ``signoff/nanrail.toml`` was run once at each crossing with the command ``make crossings`` (``signoff sim benches/crossings.toml`` with every bench and ``--samples 0``), outside CI, with every leaf simulated from its extracted layout and the routes between the leaves from their estimated wire loads. A row that fixes its own supply or temperature (``wake`` at 3.0 V, ``swing`` at 0 and 110 C, ``sum_margin`` and the control rows at 3.0 and 3.6 V) keeps it at every crossing, and the table gives the worst of its points.

This file is written by ``doc/crossings.py`` from the run's ``values.csv``. Run ``make crossings`` and then ``python3 doc/crossings.py`` to remake it.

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
     - 2.064 MHz
     - 2.956 MHz
     - 3.01 MHz
     - 2.011 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.787 %
     - 13.72 %
     - 9.002 %
     - 14.52 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 2.064 MHz
     - 2.956 MHz
     - 3.01 MHz
     - 2.011 MHz
   * - ``pm_c``
     - at least 50 deg
     - 70.96 deg
     - 65.67 deg
     - 65.3 deg
     - 71.65 deg
   * - ``pm_rc``
     - at least 50 deg
     - 72.25 deg
     - 68.49 deg
     - 67.94 deg
     - 72.98 deg
   * - ``wake``
     - at most 5 us
     - 3.955 us
     - 2.703 us
     - 3.754 us
     - 2.962 us
   * - ``swing_high``
     - at most 0.3 V
     - 0.1384 V
     - 0.1684 V
     - 0.1838 V
     - 0.1292 V
   * - ``swing_low``
     - at most 0.3 V
     - 0.1085 V
     - 0.1272 V
     - 0.1361 V
     - 0.1026 V
   * - ``iq``
     - at most 0.8 mA
     - 0.4762 mA
     - 1.066 mA, missed
     - 0.731 mA
     - 0.6658 mA
   * - ``ipd``
     - at most 1 uA
     - 0.002999 uA
     - 0.01641 uA
     - 0.002856 uA
     - 0.01846 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.2723 mV
     - 0.5443 mV
     - 0.1466 mV
     - 0.1961 mV
   * - ``function``
     - at most 5 mV
     - 0.2723 mV
     - 0.5443 mV
     - 0.1466 mV
     - 0.1961 mV
   * - ``startup``
     - at most 5 %
     - 0.0005669 %
     - 0.0005737 %
     - 0.0004959 %
     - 0.0006085 %
   * - ``model_ugf``
     - at most 10 %
     - 6.53 %
     - 9.635 %
     - 9.738 %
     - 6.228 %
   * - ``wake_short_pd``
     - at most 5 us
     - 3.795 us
     - 2.549 us
     - 3.532 us
     - 2.823 us
   * - ``wake_drift``
     - at most 3 mV
     - 2.343 mV
     - 0.3504 mV
     - 2.716 mV
     - 1.172 mV
   * - ``pm_iload``
     - at least 50 deg
     - 74.71 deg
     - 64.1 deg
     - 64.27 deg
     - 74.71 deg
   * - ``ugf_iload``
     - at most 20 %
     - 14.66 %
     - 12.3 %
     - 12.51 %
     - 14.12 %
   * - ``pm_mid``
     - at least 55 deg
     - 70.93 deg
     - 58.16 deg
     - 58.44 deg
     - 71.27 deg
   * - ``gain_margin``
     - at least 10 dB
     - 17.97 dB
     - 12.76 dB
     - 13.53 dB
     - 17.98 dB
   * - ``gain_margin_rc``
     - at least 10 dB
     - 20.6 dB
     - 15.08 dB
     - 16.08 dB
     - 20.92 dB
   * - ``gain_margin_rails``
     - at least 10 dB
     - 21.92 dB
     - 24.34 dB
     - 23.44 dB
     - 22.01 dB
   * - ``sum_margin``
     - at least 50 mV
     - 86.11 mV
     - 106 mV
     - 96.98 mV
     - 91.43 mV
   * - ``slew``
     - at least 2 V/us
     - 3.346 V/us
     - 10.24 V/us
     - 7.157 V/us
     - 4.46 V/us
   * - ``slew_model``
     - at most 10 %
     - 4.447 %
     - 1.302 %
     - 5.683 %
     - 9.014 %
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.009462 uA
     - 0.02675 uA
     - 0.006738 uA
     - 0.02848 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 0.00433 uA
     - 0.00028 uA
     - 0.00252 uA
     - 0.00097 uA
   * - ``shifters``
     - at most 0.1 V
     - 1e-06 V
     - 5.01e-06 V
     - 1e-06 V
     - 5.01e-06 V
   * - ``cmp_trip``
     - at most 100 mV
     - 52.51 mV
     - 63.03 mV
     - 52.51 mV
     - 63.03 mV
   * - ``rail_gate_closed``
     - at most 1 %
     - 3.312e-07 %
     - 0.1719 %
     - 0.004661 %
     - 0.1507 %
   * - ``rail_gate_open``
     - at least 98 %
     - 100 %
     - 99.98 %
     - 100 %
     - 99.97 %
   * - ``trim_step_tc``
     - at most 5 %
     - 1.405 %
     - 3.033 %
     - 4.859 %
     - 1.261 %
   * - ``trim_time``
     - at most 25 ms
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms
   * - ``trim_deadband``
     - at most 0.5 uV
     - 0.5987 uV, missed
     - 0.2576 uV
     - 0.4884 uV
     - 0.5472 uV, missed

Rows missed at a crossing: ``iq``, ``trim_deadband``. A row missed here is mended, listed in ``signoff/pending`` with its figure, or, where the row is met at every locked corner, left with its cause in the notes under ``doc/notes/``.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The three searches ran at the crossing's own supply and temperature. The offsets are the circuit's own, with no mismatch, ``drift_mv`` is the move of the trimmed mid-supply offset to 0 C and to 110 C, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.03232 mV
     - 0.2149 mV
     - 0.04994 mV
     - 0.1452 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.03232 mV
     - 0.07537 mV
     - 0.04998 mV
     - 0.1351 mV
   * - ``trim.offset_high_before_mv``
     - 0.1041 mV
     - 0.3734 mV
     - 0.1436 mV
     - 0.1429 mV
   * - ``trim.offset_high_mv``
     - 0.1041 mV
     - 0.2134 mV
     - 0.1176 mV
     - 0.1503 mV
   * - ``trim.offset_low_before_mv``
     - 0.009513 mV
     - -0.1728 mV
     - -0.05625 mV
     - -0.177 mV
   * - ``trim.offset_low_mv``
     - 0.009513 mV
     - 0.09801 mV
     - 0.05625 mV
     - 0.07357 mV
   * - ``trim.offset_span_mv``
     - 0.1052 mV
     - 0.4897 mV
     - 0.1467 mV
     - 0.2559 mV
   * - ``trim.drift_mv``
     - 0.05254 mV
     - 0.1352 mV
     - 0.1051 mV
     - 0.0807 mV
   * - ``cosim.code_error``
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - ``cosim.trim_time_ms``
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms

Mismatch
--------

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 9.79% and 11.78% (tt sample 8), against at most 20%.
