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
     - 1.296 MHz
     - 1.866 MHz
     - 1.922 MHz
     - 1.257 MHz
   * - ``ugf_flat``
     - at most 20 %
     - 9.654 %
     - 12.45 %
     - 8.164 %
     - 13.08 %
   * - ``ugf_mid_slow_stretch``
     - at least 2 MHz
     - 1.296 MHz, missed (stretch goal)
     - 1.866 MHz, missed (stretch goal)
     - 1.922 MHz, missed (stretch goal)
     - 1.257 MHz, missed (stretch goal)
   * - ``pm_c``
     - at least 50 deg
     - 67.4 deg
     - 62.51 deg
     - 61.67 deg
     - 68.49 deg
   * - ``pm_rc``
     - at least 50 deg
     - 79.1 deg
     - 75.35 deg
     - 74.67 deg
     - 79.75 deg
   * - ``wake``
     - at most 5 us
     - 1.327 us
     - 0.7988 us
     - 0.7264 us
     - 1.413 us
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
     - 0.001045 uA
     - 0.008569 uA
     - 0.001004 uA
     - 0.009815 uA
   * - ``function_typ``
     - at most 3 mV
     - 0.4716 mV
     - 0.5636 mV
     - 0.2722 mV
     - 0.5209 mV
   * - ``function``
     - at most 5 mV
     - 0.4716 mV
     - 0.5636 mV
     - 0.2722 mV
     - 0.5209 mV
   * - ``startup``
     - at most 5 %
     - 8.671e-05 %
     - 4.081e-05 %
     - 0.0001086 %
     - 2.444e-05 %
   * - ``pm_iload``
     - at least 50 deg
     - 78.05 deg
     - 68.35 deg
     - 67.92 deg
     - 78.59 deg
   * - ``ugf_iload``
     - at most 20 %
     - 53.29 %, missed
     - 31.95 %, missed
     - 38.59 %, missed
     - 46.71 %, missed
   * - ``sum_margin``
     - at least 50 mV
     - 64.79 mV
     - 64.7 mV
     - 76.72 mV
     - 81.29 mV
   * - ``vccd_off_current``
     - at most 1 uA
     - 0.001757 uA
     - 0.01229 uA
     - 0.001822 uA
     - 0.01231 uA
   * - ``vccd_off_output``
     - at most 0.1 uA
     - 0.00025 uA
     - 0.00337 uA
     - 0.00031 uA
     - 0.00338 uA
   * - ``shifters``
     - at most 0.1 V
     - 6e-06 V
     - 9e-06 V
     - 3.121e-08 V
     - 1.1e-05 V
   * - ``cmp_trip``
     - at most 100 mV
     - 45.01 mV
     - 54.02 mV
     - 45.01 mV
     - 54.02 mV

Rows missed at a crossing: ``ugf_iload``. A row missed here is either mended or listed in ``signoff/pending`` with its figure.

The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without mismatch and their figures are read from the bench logs. The offset is the circuit's own, with no mismatch, and ``code_error`` counts the codes where d_cosim and the operating points differ.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C, 3.6 V, high R and C
     - ff, 110 C, 3.0 V, low R and C
     - ss, 0 C, 3.0 V, low R and C
     - ff, 110 C, 3.6 V, high R and C
   * - ``trim.offset_untrimmed_mv``
     - 0.04046 mV
     - 0.2633 mV
     - 0.06293 mV
     - 0.168 mV
   * - ``trim.code``
     - 0
     - -1
     - 0
     - -1
   * - ``trim.offset_trimmed_mv``
     - 0.04046 mV
     - 0.1324 mV
     - 0.06293 mV
     - 0.1731 mV
   * - ``cosim.code_error``
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB

Mismatch
--------

``make mismatch`` ran the ``ugf`` bench on 10 fixed-seed mismatch samples at tt (the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input stage extracted. The deviation of the UGF from its mid-supply value lies between 9.63% and 10.80% (tt sample 7), against at most 20%.
