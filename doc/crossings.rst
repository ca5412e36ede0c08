Corner crossings
================

The locked corners hold process, temperature, supply and passives together: ss is slow, cold, at 3.0 V with high R and C, and ff is fast, hot, at 3.6 V with low R and C. The crossings below pull them apart. Every bench of ``signoff/nanrail.toml`` was run once at each crossing with the command ``make crossings`` (``signoff sim benches/crossings.toml`` with every bench and ``--samples 0``), outside CI, with the input stage simulated from its extracted layout and the other blocks from their schematics. A row that fixes its own supply or temperature (``wake`` at 3.0 V, ``swing`` at 0 and 110 C, ``sum_margin`` and the control rows at 3.0 and 3.6 V) keeps it at every crossing, and the table gives the worst of its points.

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
     - 1.358 MHz
     - 1.957 MHz
     - 2.018 MHz
     - 1.313 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.931 %
     - 13.07 %
     - 8.185 %
     - 14.21 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 1.358 MHz, missed (stretch goal)
     - 1.957 MHz, missed (stretch goal)
     - 2.018 MHz
     - 1.313 MHz, missed (stretch goal)
   * - ``pm_c``
     - at least 50 deg
     - 73.55 deg
     - 70.42 deg
     - 70.1 deg
     - 74.6 deg
   * - ``pm_rc``
     - at least 50 deg
     - 73.23 deg
     - 70.96 deg
     - 70.5 deg
     - 74.31 deg
   * - ``wake``
     - at most 5 us
     - 0.963 us
     - 0.7554 us
     - 0.7716 us
     - 1.195 us
   * - ``swing_high``
     - at most 0.3 V
     - 0.18 V
     - 0.2186 V
     - 0.239 V
     - 0.168 V
   * - ``swing_low``
     - at most 0.3 V
     - 0.1416 V
     - 0.1661 V
     - 0.178 V
     - 0.1338 V
   * - ``iq``
     - at most 0.8 mA
     - 0.3206 mA
     - 0.7251 mA
     - 0.4943 mA
     - 0.4529 mA
   * - ``ipd``
     - at most 1 uA
     - 0.001043 uA
     - 0.00855 uA
     - 0.001002 uA
     - 0.009805 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.4065 mV
     - 0.5666 mV
     - 0.2137 mV
     - 0.3433 mV
   * - ``function``
     - at most 5 mV
     - 0.4065 mV
     - 0.5666 mV
     - 0.2137 mV
     - 0.3433 mV
   * - ``startup``
     - at most 5 %
     - 9.084e-05 %
     - 4.91e-05 %
     - 9.245e-05 %
     - 1.81e-05 %
   * - ``model_ugf``
     - at most 10 %
     - 4.859 %
     - 8.403 %
     - 8.686 %
     - 4.515 %
   * - ``pm_iload``
     - at least 50 deg
     - 76.05 deg
     - 65.67 deg
     - 66.12 deg
     - 76.39 deg
   * - ``ugf_iload``
     - at most 20 %
     - 12.77 %
     - 11.32 %
     - 11.05 %
     - 12.68 %
   * - ``sum_margin``
     - at least 50 mV
     - 64.79 mV
     - 64.7 mV
     - 76.72 mV
     - 81.29 mV
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.001805 uA
     - 0.0122 uA
     - 0.001817 uA
     - 0.0122 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 0.00026 uA
     - 0.00403 uA
     - 0.00027 uA
     - 0.00404 uA
   * - ``shifters``
     - at most 0.1 V
     - 6e-06 V
     - 9e-06 V
     - 6e-06 V
     - 5.01e-06 V
   * - ``cmp_trip``
     - at most 100 mV
     - 45.01 mV
     - 54.02 mV
     - 45.01 mV
     - 54.02 mV

Rows missed at a crossing: none. A row missed here is either mended or listed in ``signoff/pending`` with its figure.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The offset is the circuit's own, with no mismatch, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.04048 mV
     - 0.2617 mV
     - 0.06294 mV
     - 0.1661 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.04048 mV
     - 0.1339 mV
     - 0.06294 mV
     - 0.1751 mV
   * - ``cosim.code_error``
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB

Mismatch
--------

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 9.61% and 11.00% (tt sample 5), against at most 20%.
