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
     - 2.06 MHz
     - 2.953 MHz
     - 3.007 MHz
     - 2.008 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.831 %
     - 13.71 %
     - 8.871 %
     - 14.53 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 2.06 MHz
     - 2.953 MHz
     - 3.007 MHz
     - 2.008 MHz
   * - ``pm_c``
     - at least 50 deg
     - 71.2 deg
     - 65.93 deg
     - 65.6 deg
     - 71.85 deg
   * - ``pm_rc``
     - at least 50 deg
     - 72.42 deg
     - 68.65 deg
     - 68.13 deg
     - 73.11 deg
   * - ``wake``
     - at most 5 us
     - 4.386 us
     - 3.003 us
     - 4.088 us
     - 3.348 us
   * - ``swing_high``
     - at most 0.3 V
     - 0.1383 V
     - 0.1682 V
     - 0.1837 V
     - 0.1291 V
   * - ``swing_low``
     - at most 0.3 V
     - 0.1085 V
     - 0.127 V
     - 0.1361 V
     - 0.1025 V
   * - ``iq``
     - at most 0.8 mA
     - 0.4888 mA
     - 1.094 mA, missed
     - 0.7449 mA
     - 0.6895 mA
   * - ``ipd``
     - at most 1 uA
     - 0.002987 uA
     - 0.0165 uA
     - 0.002846 uA
     - 0.01854 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.2757 mV
     - 0.5144 mV
     - 0.1458 mV
     - 0.1983 mV
   * - ``function``
     - at most 5 mV
     - 0.2757 mV
     - 0.5144 mV
     - 0.1458 mV
     - 0.1983 mV
   * - ``startup``
     - at most 5 %
     - 0.0005972 %
     - 0.0007539 %
     - 0.0005108 %
     - 0.0007062 %
   * - ``model_ugf``
     - at most 10 %
     - 6.861 %
     - 9.893 %
     - 10.08 %, missed
     - 6.541 %
   * - ``wake_short_pd``
     - at most 5 us
     - 4.183 us
     - 2.823 us
     - 3.851 us
     - 3.176 us
   * - ``wake_drift``
     - at most 3 mV
     - 2.827 mV
     - 0.6568 mV
     - 3.281 mV, missed
     - 1.704 mV
   * - ``pm_iload``
     - at least 50 deg
     - 74.8 deg
     - 64.15 deg
     - 64.37 deg
     - 74.79 deg
   * - ``ugf_iload``
     - at most 20 %
     - 14.02 %
     - 11.88 %
     - 12.14 %
     - 13.47 %
   * - ``pm_mid``
     - at least 55 deg
     - 71.19 deg
     - 58.44 deg
     - 58.76 deg
     - 71.51 deg
   * - ``gain_margin``
     - at least 10 dB
     - 18.04 dB
     - 12.94 dB
     - 13.66 dB
     - 18.36 dB
   * - ``gain_margin_rc``
     - at least 10 dB
     - 20.58 dB
     - 15.19 dB
     - 15.87 dB
     - 20.93 dB
   * - ``gain_margin_rails``
     - at least 10 dB
     - 22 dB
     - 24.46 dB
     - 23.34 dB
     - 22.12 dB
   * - ``sum_margin``
     - at least 50 mV
     - 87.23 mV
     - 105.6 mV
     - 96.52 mV
     - 93.33 mV
   * - ``slew``
     - at least 2 V/us
     - 3.348 V/us
     - 10.25 V/us
     - 7.181 V/us
     - 4.466 V/us
   * - ``slew_model``
     - at most 10 %
     - 4.375 %
     - 1.208 %
     - 5.33 %
     - 8.856 %
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.007099 uA
     - 0.02741 uA
     - 0.006293 uA
     - 0.02895 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 0.00316 uA
     - 0.0016 uA
     - 0.00249 uA
     - 0.00114 uA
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
     - 0.00466 %
     - 0.1507 %
   * - ``rail_gate_open``
     - at least 98 %
     - 100 %
     - 99.98 %
     - 100 %
     - 99.97 %
   * - ``trim_step_tc``
     - at most 5 %
     - 1.406 %
     - 3.034 %
     - 4.859 %
     - 1.261 %
   * - ``trim_time``
     - at most 25 ms
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms
     - 23.46 ms

Rows missed at a crossing: ``iq``, ``model_ugf``, ``wake_drift``. A row missed here is mended, listed in ``signoff/pending`` with its figure, or, where the row is met at every locked corner, left with its cause in the notes under ``doc/notes/``.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The three searches ran at the crossing's own supply and temperature. The offsets are the circuit's own, with no mismatch, ``drift_mv`` is the move of the trimmed mid-supply offset to 0 C and to 110 C, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.03177 mV
     - 0.2065 mV
     - 0.04933 mV
     - 0.1407 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.03177 mV
     - 0.08372 mV
     - 0.04937 mV
     - 0.1396 mV
   * - ``trim.offset_high_before_mv``
     - 0.1009 mV
     - 0.3431 mV
     - 0.1404 mV
     - 0.1239 mV
   * - ``trim.offset_high_mv``
     - 0.1009 mV
     - 0.04175 mV
     - 0.1208 mV
     - 0.1693 mV
   * - ``trim.offset_low_before_mv``
     - 0.009852 mV
     - -0.1751 mV
     - 0.07024 mV
     - -0.1779 mV
   * - ``trim.offset_low_mv``
     - 0.009852 mV
     - 0.09567 mV
     - 0.07024 mV
     - 0.07273 mV
   * - ``trim.offset_span_mv``
     - 0.1019 mV
     - 0.236 mV
     - 0.1502 mV
     - 0.2772 mV
   * - ``trim.drift_mv``
     - 0.05248 mV
     - 0.1289 mV
     - 0.1052 mV
     - 0.07834 mV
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

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 9.99% and 11.25% (tt sample 4), against at most 20%.
