.. written by luzprim.crossings (python -m luzprim crossings); do not edit

Crossing study of the ring oscillator
=====================================

Before the ring oscillator's corners count as closed, we run its ``osc`` and ``off`` benches once at every crossing of the specification's ranges, 81 crossings in all. They cross the MOS corners tt, ss and ff, the temperatures -20, 27 and 85 C, the supplies 3.0, 3.3 and 3.6 V, and three passive corners, in which rppd and MIM are both typ, both wcs or both bcs. The study holds the 7 locked corners of ``signoff/ring_oscillator.limits.toml`` under their own names and names the others by MOS corner, temperature, supply and passives, so ``ss_m20_3v0_wcs`` is ss at -20 C and 3.0 V with wcs passives.

Every run is on the R/C-extracted layout, with one ngspice thread a run, by ``signoff sim build/ring_oscillator_crossings/ring_oscillator_crossings.toml BENCH``. The study copies the layout and the decks next to its configuration before the first run, so a build elsewhere cannot change them halfway. It does not run in CI.

The figures come from make crossings BLOCK=ring_oscillator with signoff 1.6c on 2026-12-21.

Note that the ``supply_current`` row is judged at vdd = 3.6 V at every crossing, because its row in the limits file sets ``at``. Its figure does not follow the crossing's own supply, so the three supplies of one MOS corner, temperature and passive corner give the same current.

Note that the ``off_current`` row is judged at vdd = 3.6 V at every crossing, because its row in the limits file sets ``at``. Its figure does not follow the crossing's own supply, so the three supplies of one MOS corner, temperature and passive corner give the same current.

Worst cases
-----------

The margin is the distance of the worst figure inside its limit, negative outside it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Worst
     - Crossing
     - Margin
     - Status
   * - frequency
     - at least 10, at most 100
     - MHz
     - 28.48
     - ``ss_85_3v0_typ`` and 2 more with the same figure
     - 18.48
     - met (binding)
   * - swing
     - at least 90
     - %
     - 103.9
     - ``ff_m20_3v6_typ`` and 2 more with the same figure
     - 13.93
     - met (binding)
   * - duty_cycle
     - at least 40, at most 60
     - %
     - 49.09
     - ``ss_m20_3v0_typ`` and 2 more with the same figure
     - 9.089
     - met (binding)
   * - start_time
     - at most 200
     - ns
     - 72.89
     - ``ss_85_3v0_typ`` and 2 more with the same figure
     - 127.1
     - met (binding)
   * - supply_current
     - at most 200
     - uA
     - 91.12
     - ``ff_m20_3v0_typ`` and 8 more with the same figure
     - 108.9
     - met (binding)
   * - off_current
     - at most 100
     - nA
     - 0.06868
     - ``ff_85_3v0_typ`` and 8 more with the same figure
     - 99.93
     - met (binding)

Misses
------

Every run gave its figures, and every crossing meets every binding row.

Every crossing
--------------

A binding figure outside its limit is marked missed, and a voided run is marked voided.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Temp (C)
     - Supply (V)
     - Passives
     - Frequency (MHz)
     - Swing (%)
     - Duty cycle (%)
     - Start time (ns)
     - Supply current (uA)
     - Off current (nA)
   * - ``tt_m20_3v0_typ``
     - tt
     - -20
     - 3.0
     - typ
     - 43.38
     - 104.7
     - 49.14
     - 47.89
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v0_wcs``
     - tt
     - -20
     - 3.0
     - wcs
     - 43.38
     - 104.7
     - 49.14
     - 47.89
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v0_bcs``
     - tt
     - -20
     - 3.0
     - bcs
     - 43.38
     - 104.7
     - 49.14
     - 47.89
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v3_typ``
     - tt
     - -20
     - 3.3
     - typ
     - 47.9
     - 104.4
     - 49.2
     - 43.38
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v3_wcs``
     - tt
     - -20
     - 3.3
     - wcs
     - 47.9
     - 104.4
     - 49.2
     - 43.38
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v3_bcs``
     - tt
     - -20
     - 3.3
     - bcs
     - 47.9
     - 104.4
     - 49.2
     - 43.38
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v6_typ``
     - tt
     - -20
     - 3.6
     - typ
     - 52
     - 104.1
     - 49.26
     - 39.97
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v6_wcs``
     - tt
     - -20
     - 3.6
     - wcs
     - 52
     - 104.1
     - 49.26
     - 39.97
     - 82.6
     - 0.0004459
   * - ``tt_m20_3v6_bcs``
     - tt
     - -20
     - 3.6
     - bcs
     - 52
     - 104.1
     - 49.26
     - 39.97
     - 82.6
     - 0.0004459
   * - ``tt_27_3v0_typ``
     - tt
     - 27
     - 3.0
     - typ
     - 36.73
     - 104.6
     - 49.34
     - 56.51
     - 70.14
     - 0.001786
   * - ``tt_27_3v0_wcs``
     - tt
     - 27
     - 3.0
     - wcs
     - 36.73
     - 104.6
     - 49.34
     - 56.51
     - 70.14
     - 0.001786
   * - ``tt_27_3v0_bcs``
     - tt
     - 27
     - 3.0
     - bcs
     - 36.73
     - 104.6
     - 49.34
     - 56.51
     - 70.14
     - 0.001786
   * - ``tt``
     - tt
     - 27
     - 3.3
     - typ
     - 40.62
     - 104.4
     - 49.4
     - 51.12
     - 70.14
     - 0.001786
   * - ``tt_27_3v3_wcs``
     - tt
     - 27
     - 3.3
     - wcs
     - 40.62
     - 104.4
     - 49.4
     - 51.12
     - 70.14
     - 0.001786
   * - ``tt_27_3v3_bcs``
     - tt
     - 27
     - 3.3
     - bcs
     - 40.62
     - 104.4
     - 49.4
     - 51.12
     - 70.14
     - 0.001786
   * - ``tt_27_3v6_typ``
     - tt
     - 27
     - 3.6
     - typ
     - 44.19
     - 104.1
     - 49.48
     - 46.95
     - 70.14
     - 0.001786
   * - ``tt_27_3v6_wcs``
     - tt
     - 27
     - 3.6
     - wcs
     - 44.19
     - 104.1
     - 49.48
     - 46.95
     - 70.14
     - 0.001786
   * - ``tt_27_3v6_bcs``
     - tt
     - 27
     - 3.6
     - bcs
     - 44.19
     - 104.1
     - 49.48
     - 46.95
     - 70.14
     - 0.001786
   * - ``tt_85_3v0_typ``
     - tt
     - 85
     - 3.0
     - typ
     - 30.61
     - 104.5
     - 49.53
     - 67.79
     - 59.13
     - 0.02078
   * - ``tt_85_3v0_wcs``
     - tt
     - 85
     - 3.0
     - wcs
     - 30.61
     - 104.5
     - 49.53
     - 67.79
     - 59.13
     - 0.02078
   * - ``tt_85_3v0_bcs``
     - tt
     - 85
     - 3.0
     - bcs
     - 30.61
     - 104.5
     - 49.53
     - 67.79
     - 59.13
     - 0.02078
   * - ``tt_85_3v3_typ``
     - tt
     - 85
     - 3.3
     - typ
     - 33.85
     - 104.3
     - 49.58
     - 61.31
     - 59.13
     - 0.02078
   * - ``tt_85_3v3_wcs``
     - tt
     - 85
     - 3.3
     - wcs
     - 33.85
     - 104.3
     - 49.58
     - 61.31
     - 59.13
     - 0.02078
   * - ``tt_85_3v3_bcs``
     - tt
     - 85
     - 3.3
     - bcs
     - 33.85
     - 104.3
     - 49.58
     - 61.31
     - 59.13
     - 0.02078
   * - ``tt_85_3v6_typ``
     - tt
     - 85
     - 3.6
     - typ
     - 36.85
     - 104.1
     - 49.63
     - 56.32
     - 59.13
     - 0.02078
   * - ``tt_85_3v6_wcs``
     - tt
     - 85
     - 3.6
     - wcs
     - 36.85
     - 104.1
     - 49.63
     - 56.32
     - 59.13
     - 0.02078
   * - ``tt_85_3v6_bcs``
     - tt
     - 85
     - 3.6
     - bcs
     - 36.85
     - 104.1
     - 49.63
     - 56.32
     - 59.13
     - 0.02078
   * - ``ss_m20_3v0_typ``
     - ss
     - -20
     - 3.0
     - typ
     - 40.14
     - 104.7
     - 49.09
     - 51.76
     - 74.36
     - 0.0001146
   * - ``slow_cold``
     - ss
     - -20
     - 3.0
     - wcs
     - 40.14
     - 104.7
     - 49.09
     - 51.76
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v0_bcs``
     - ss
     - -20
     - 3.0
     - bcs
     - 40.14
     - 104.7
     - 49.09
     - 51.76
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v3_typ``
     - ss
     - -20
     - 3.3
     - typ
     - 44.39
     - 104.4
     - 49.16
     - 46.9
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v3_wcs``
     - ss
     - -20
     - 3.3
     - wcs
     - 44.39
     - 104.4
     - 49.16
     - 46.9
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v3_bcs``
     - ss
     - -20
     - 3.3
     - bcs
     - 44.39
     - 104.4
     - 49.16
     - 46.9
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v6_typ``
     - ss
     - -20
     - 3.6
     - typ
     - 48.16
     - 104.1
     - 49.23
     - 43.17
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v6_wcs``
     - ss
     - -20
     - 3.6
     - wcs
     - 48.16
     - 104.1
     - 49.23
     - 43.17
     - 74.36
     - 0.0001146
   * - ``ss_m20_3v6_bcs``
     - ss
     - -20
     - 3.6
     - bcs
     - 48.16
     - 104.1
     - 49.23
     - 43.17
     - 74.36
     - 0.0001146
   * - ``ss_27_3v0_typ``
     - ss
     - 27
     - 3.0
     - typ
     - 34.07
     - 104.7
     - 49.3
     - 60.96
     - 63.48
     - 0.0004224
   * - ``ss_27_3v0_wcs``
     - ss
     - 27
     - 3.0
     - wcs
     - 34.07
     - 104.7
     - 49.3
     - 60.96
     - 63.48
     - 0.0004224
   * - ``ss_27_3v0_bcs``
     - ss
     - 27
     - 3.0
     - bcs
     - 34.07
     - 104.7
     - 49.3
     - 60.96
     - 63.48
     - 0.0004224
   * - ``ss_27_3v3_typ``
     - ss
     - 27
     - 3.3
     - typ
     - 37.72
     - 104.4
     - 49.35
     - 55.07
     - 63.48
     - 0.0004224
   * - ``ss_27_3v3_wcs``
     - ss
     - 27
     - 3.3
     - wcs
     - 37.72
     - 104.4
     - 49.35
     - 55.07
     - 63.48
     - 0.0004224
   * - ``ss_27_3v3_bcs``
     - ss
     - 27
     - 3.3
     - bcs
     - 37.72
     - 104.4
     - 49.35
     - 55.07
     - 63.48
     - 0.0004224
   * - ``ss_27_3v6_typ``
     - ss
     - 27
     - 3.6
     - typ
     - 41.02
     - 104.2
     - 49.41
     - 50.64
     - 63.48
     - 0.0004224
   * - ``ss_27_3v6_wcs``
     - ss
     - 27
     - 3.6
     - wcs
     - 41.02
     - 104.2
     - 49.41
     - 50.64
     - 63.48
     - 0.0004224
   * - ``ss_27_3v6_bcs``
     - ss
     - 27
     - 3.6
     - bcs
     - 41.02
     - 104.2
     - 49.41
     - 50.64
     - 63.48
     - 0.0004224
   * - ``ss_85_3v0_typ``
     - ss
     - 85
     - 3.0
     - typ
     - 28.48
     - 104.6
     - 49.49
     - 72.89
     - 53.31
     - 0.008647
   * - ``slow``
     - ss
     - 85
     - 3.0
     - wcs
     - 28.48
     - 104.6
     - 49.49
     - 72.89
     - 53.31
     - 0.008647
   * - ``slow_mos_fast_passives``
     - ss
     - 85
     - 3.0
     - bcs
     - 28.48
     - 104.6
     - 49.49
     - 72.89
     - 53.31
     - 0.008647
   * - ``ss_85_3v3_typ``
     - ss
     - 85
     - 3.3
     - typ
     - 31.51
     - 104.3
     - 49.54
     - 65.87
     - 53.31
     - 0.008647
   * - ``ss_85_3v3_wcs``
     - ss
     - 85
     - 3.3
     - wcs
     - 31.51
     - 104.3
     - 49.54
     - 65.87
     - 53.31
     - 0.008647
   * - ``ss_85_3v3_bcs``
     - ss
     - 85
     - 3.3
     - bcs
     - 31.51
     - 104.3
     - 49.54
     - 65.87
     - 53.31
     - 0.008647
   * - ``ss_85_3v6_typ``
     - ss
     - 85
     - 3.6
     - typ
     - 34.32
     - 104.1
     - 49.59
     - 60.5
     - 53.31
     - 0.008647
   * - ``ss_85_3v6_wcs``
     - ss
     - 85
     - 3.6
     - wcs
     - 34.32
     - 104.1
     - 49.59
     - 60.5
     - 53.31
     - 0.008647
   * - ``ss_85_3v6_bcs``
     - ss
     - 85
     - 3.6
     - bcs
     - 34.32
     - 104.1
     - 49.59
     - 60.5
     - 53.31
     - 0.008647
   * - ``ff_m20_3v0_typ``
     - ff
     - -20
     - 3.0
     - typ
     - 46.54
     - 104.6
     - 49.15
     - 44.62
     - 91.12
     - 0.008344
   * - ``ff_m20_3v0_wcs``
     - ff
     - -20
     - 3.0
     - wcs
     - 46.54
     - 104.6
     - 49.15
     - 44.62
     - 91.12
     - 0.008344
   * - ``ff_m20_3v0_bcs``
     - ff
     - -20
     - 3.0
     - bcs
     - 46.54
     - 104.6
     - 49.15
     - 44.62
     - 91.12
     - 0.008344
   * - ``ff_m20_3v3_typ``
     - ff
     - -20
     - 3.3
     - typ
     - 51.31
     - 104.3
     - 49.21
     - 40.49
     - 91.12
     - 0.008344
   * - ``ff_m20_3v3_wcs``
     - ff
     - -20
     - 3.3
     - wcs
     - 51.31
     - 104.3
     - 49.21
     - 40.49
     - 91.12
     - 0.008344
   * - ``ff_m20_3v3_bcs``
     - ff
     - -20
     - 3.3
     - bcs
     - 51.31
     - 104.3
     - 49.21
     - 40.49
     - 91.12
     - 0.008344
   * - ``ff_m20_3v6_typ``
     - ff
     - -20
     - 3.6
     - typ
     - 55.6
     - 103.9
     - 49.32
     - 37.37
     - 91.12
     - 0.008344
   * - ``fast_mos_slow_passives``
     - ff
     - -20
     - 3.6
     - wcs
     - 55.6
     - 103.9
     - 49.32
     - 37.37
     - 91.12
     - 0.008344
   * - ``fast``
     - ff
     - -20
     - 3.6
     - bcs
     - 55.6
     - 103.9
     - 49.32
     - 37.37
     - 91.12
     - 0.008344
   * - ``ff_27_3v0_typ``
     - ff
     - 27
     - 3.0
     - typ
     - 39.37
     - 104.5
     - 49.35
     - 52.72
     - 77.35
     - 0.01625
   * - ``ff_27_3v0_wcs``
     - ff
     - 27
     - 3.0
     - wcs
     - 39.37
     - 104.5
     - 49.35
     - 52.72
     - 77.35
     - 0.01625
   * - ``ff_27_3v0_bcs``
     - ff
     - 27
     - 3.0
     - bcs
     - 39.37
     - 104.5
     - 49.35
     - 52.72
     - 77.35
     - 0.01625
   * - ``ff_27_3v3_typ``
     - ff
     - 27
     - 3.3
     - typ
     - 43.47
     - 104.2
     - 49.41
     - 47.77
     - 77.35
     - 0.01625
   * - ``ff_27_3v3_wcs``
     - ff
     - 27
     - 3.3
     - wcs
     - 43.47
     - 104.2
     - 49.41
     - 47.77
     - 77.35
     - 0.01625
   * - ``ff_27_3v3_bcs``
     - ff
     - 27
     - 3.3
     - bcs
     - 43.47
     - 104.2
     - 49.41
     - 47.77
     - 77.35
     - 0.01625
   * - ``ff_27_3v6_typ``
     - ff
     - 27
     - 3.6
     - typ
     - 47.22
     - 104
     - 49.45
     - 43.97
     - 77.35
     - 0.01625
   * - ``ff_27_3v6_wcs``
     - ff
     - 27
     - 3.6
     - wcs
     - 47.22
     - 104
     - 49.45
     - 43.97
     - 77.35
     - 0.01625
   * - ``ff_27_3v6_bcs``
     - ff
     - 27
     - 3.6
     - bcs
     - 47.22
     - 104
     - 49.45
     - 43.97
     - 77.35
     - 0.01625
   * - ``ff_85_3v0_typ``
     - ff
     - 85
     - 3.0
     - typ
     - 32.75
     - 104.5
     - 49.54
     - 63.33
     - 64.91
     - 0.06868
   * - ``ff_85_3v0_wcs``
     - ff
     - 85
     - 3.0
     - wcs
     - 32.75
     - 104.5
     - 49.54
     - 63.33
     - 64.91
     - 0.06868
   * - ``fast_hot_low``
     - ff
     - 85
     - 3.0
     - bcs
     - 32.75
     - 104.5
     - 49.54
     - 63.33
     - 64.91
     - 0.06868
   * - ``ff_85_3v3_typ``
     - ff
     - 85
     - 3.3
     - typ
     - 36.16
     - 104.3
     - 49.58
     - 57.38
     - 64.91
     - 0.06868
   * - ``ff_85_3v3_wcs``
     - ff
     - 85
     - 3.3
     - wcs
     - 36.16
     - 104.3
     - 49.58
     - 57.38
     - 64.91
     - 0.06868
   * - ``ff_85_3v3_bcs``
     - ff
     - 85
     - 3.3
     - bcs
     - 36.16
     - 104.3
     - 49.58
     - 57.38
     - 64.91
     - 0.06868
   * - ``ff_85_3v6_typ``
     - ff
     - 85
     - 3.6
     - typ
     - 39.33
     - 104.1
     - 49.62
     - 52.76
     - 64.91
     - 0.06868
   * - ``ff_85_3v6_wcs``
     - ff
     - 85
     - 3.6
     - wcs
     - 39.33
     - 104.1
     - 49.62
     - 52.76
     - 64.91
     - 0.06868
   * - ``ff_85_3v6_bcs``
     - ff
     - 85
     - 3.6
     - bcs
     - 39.33
     - 104.1
     - 49.62
     - 52.76
     - 64.91
     - 0.06868
