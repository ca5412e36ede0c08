Corner crossings
================

The locked corners hold process, temperature, supply and passives together: ss is slow, cold, at 3.0 V with high R and C, and ff is fast, hot, at 3.6 V with low R and C. The crossings below pull them apart. Every bench of ``signoff/nanrail.toml`` was run once at each crossing with the command ``make crossings`` (``signoff sim benches/crossings.toml`` with every bench and ``--samples 0``), outside CI, with the input stage simulated from its extracted layout and the other blocks from their schematics. A row that fixes its own supply or temperature (``wake`` at 3.0 V, ``swing`` at 0 and 110 C, ``sum_margin`` and the control rows at 3.0 and 3.6 V) keeps it at every crossing, and the table gives the worst of its points.

This file is written by ``doc/crossings.py`` from the run's ``values.csv``. Run ``make crossings`` and then ``python3 doc/crossings.py`` to remake it.

Rows that the whole run could not measure come from a run of their bench alone, made again after it with the same corners (``build/signoff/crossings_model``, ``build/signoff/crossings_ugf``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``pm_c``
     - at least 50 deg
     - 73.55 deg
     - 70.29 deg
     - 70.03 deg
     - 74.54 deg
   * - ``pm_rc``
     - at least 50 deg
     - 73.24 deg
     - 70.85 deg
     - 70.44 deg
     - 74.25 deg
   * - ``wake``
     - at most 5 us
     - 3.361 us
     - 2.443 us
     - 2.962 us
     - 2.855 us
   * - ``swing_high``
     - at most 0.3 V
     - 0.18 V
     - 0.2186 V
     - 0.239 V
     - 0.168 V
   * - ``swing_low``
     - at most 0.3 V
     - 0.1417 V
     - 0.1661 V
     - 0.178 V
     - 0.1339 V
   * - ``iq``
     - at most 0.8 mA
     - 0.333 mA
     - 0.7382 mA
     - 0.5107 mA
     - 0.4626 mA
   * - ``ipd``
     - at most 1 uA
     - 0.001719 uA
     - 0.01445 uA
     - 0.001536 uA
     - 0.01656 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.4057 mV
     - 0.5929 mV
     - 0.2127 mV
     - 0.3042 mV
   * - ``function``
     - at most 5 mV
     - 0.4057 mV
     - 0.5929 mV
     - 0.2127 mV
     - 0.3042 mV
   * - ``startup``
     - at most 5 %
     - 0.0002788 %
     - 0.0002279 %
     - 0.0001468 %
     - 0.0003292 %
   * - ``pm_iload``
     - at least 50 deg
     - 75.97 deg
     - 65.5 deg
     - 65.95 deg
     - 76.3 deg
   * - ``ugf_iload``
     - at most 20 %
     - 12.78 %
     - 11.33 %
     - 11.06 %
     - 12.68 %
   * - ``sum_margin``
     - at least 50 mV
     - 63.2 mV
     - 64.7 mV
     - 75.21 mV
     - 80.7 mV
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.002441 uA
     - 0.01735 uA
     - 0.002399 uA
     - 0.01719 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 0.00026 uA
     - 0.0041 uA
     - 0.00028 uA
     - 0.00416 uA
   * - ``shifters``
     - at most 0.1 V
     - 3.121e-08 V
     - 5.01e-06 V
     - 7e-06 V
     - 1.3e-05 V
   * - ``cmp_trip``
     - at most 100 mV
     - 45.01 mV
     - 54.02 mV
     - 45.01 mV
     - 54.02 mV
   * - ``rail_gate_closed``
     - at most 1 %
     - 2.16e-07 %
     - 0.3683 %
     - 2.734 %, missed
     - 0.3556 %
   * - ``rail_gate_open``
     - at least 98 %
     - 100 %
     - 99.98 %
     - 100 %
     - 99.97 %
   * - ``trim_time``
     - at most 25 ms
     - 170.4 ms, missed
     - 170.4 ms, missed
     - 170.4 ms, missed
     - 170.4 ms, missed
   * - ``model_ugf``
     - at most 10 %
     - 4.8 %
     - 8.403 %
     - 8.642 %
     - 4.517 %
   * - ``trim_step_tc``
     - at most 5 %
     - 3.554 %
     - 1.003 %
     - 2.897 %
     - 3.652 %
   * - ``ugf_mid_slow``
     - at least 1 MHz
     - 1.358 MHz
     - 1.958 MHz
     - 2.019 MHz
     - 1.313 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.884 %
     - 13.07 %
     - 8.176 %
     - 14.2 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 1.358 MHz, missed (stretch goal)
     - 1.958 MHz, missed (stretch goal)
     - 2.019 MHz
     - 1.313 MHz, missed (stretch goal)

Rows missed at a crossing: ``rail_gate_closed``, ``trim_time``. A row missed here is mended, listed in ``signoff/pending`` with its figure, or, where the row is met at every locked corner, left with its cause in the notes under ``doc/notes/``.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The three searches ran at the crossing's own supply and temperature. The offsets are the circuit's own, with no mismatch, ``drift_mv`` is the move of the trimmed mid-supply offset to 0 C and to 110 C, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.04126 mV
     - 0.2694 mV
     - 0.06355 mV
     - 0.1752 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.04136 mV
     - 0.03123 mV
     - 0.05559 mV
     - 0.1121 mV
   * - ``trim.offset_high_before_mv``
     - 0.152 mV
     - 0.4974 mV
     - 0.2036 mV
     - 0.2166 mV
   * - ``trim.offset_high_mv``
     - 0.1111 mV
     - 0.09873 mV
     - 0.07324 mV
     - 0.07914 mV
   * - ``trim.offset_low_before_mv``
     - 0.01128 mV
     - -0.1491 mV
     - 0.01388 mV
     - -0.1573 mV
   * - ``trim.offset_low_mv``
     - 0.01128 mV
     - 0.1246 mV
     - 0.01388 mV
     - 0.0895 mV
   * - ``trim.offset_span_mv``
     - 0.1284 mV
     - 0.3417 mV
     - 0.1004 mV
     - 0.17 mV
   * - ``trim.drift_mv``
     - 0.06261 mV
     - 0.1824 mV
     - 0.1413 mV
     - 0.1039 mV
   * - ``cosim.code_error``
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - ``cosim.trim_time_ms``
     - 170.4 ms
     - 170.4 ms
     - 170.4 ms
     - 170.4 ms

Mismatch
--------

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 9.14% and 11.19% (tt sample 9), against at most 20%.
