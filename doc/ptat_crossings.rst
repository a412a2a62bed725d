.. written by luzprim.crossings (python -m luzprim crossings); do not edit

Crossing study of the PTAT core
===============================

Before the PTAT core's corners count as closed, we run its ``dc``, ``tempco``, ``line`` and ``startup`` benches once at every crossing of the specification's ranges, 81 crossings in all. They cross the MOS corners tt, ss and ff, the temperatures -20, 27 and 85 C, the supplies 3.0, 3.3 and 3.6 V, and three passive corners, in which rppd and MIM are both typ, both wcs or both bcs. The study holds the 7 locked corners of ``signoff/ptat.limits.toml`` under their own names and names the others by MOS corner, temperature, supply and passives, so ``ss_m20_3v0_wcs`` is ss at -20 C and 3.0 V with wcs passives.

Every run is on the R/C-extracted layout, with one ngspice thread a run, by ``signoff sim build/ptat_crossings/ptat_crossings.toml BENCH --samples 0``. The study copies the layout and the decks next to its configuration before the first run, so a build elsewhere cannot change them halfway. It does not run in CI.

The figures come from make crossings BLOCK=ptat with signoff 1.6c on 2026-12-21.

Note that the ``output_current`` row is judged at temp = 27 C at every crossing, because its row in the limits file sets ``at``. Its figure does not follow the crossing's own temperature, so the three temperatures of one MOS corner, supply and passive corner give the same current.

Note that the ``supply_current`` row is judged at vdd = 3.6 V at every crossing, because its row in the limits file sets ``at``. Its figure does not follow the crossing's own supply, so the three supplies of one MOS corner, temperature and passive corner give the same current.

The ``mismatch`` row is judged over mismatch samples at its own corners, not at each crossing, so the study leaves it out and runs every bench with ``--samples 0``.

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
   * - output_current
     - at least 16, at most 24
     - uA
     - 22.32
     - ``ss_m20_3v6_bcs`` and 2 more with the same figure
     - 1.681
     - met (binding)
   * - slope
     - at least 3000, at most 3700
     - ppm/K
     - 3099
     - ``ss_m20_3v3_bcs`` and 2 more with the same figure
     - 99.34
     - met (binding)
   * - linearity
     - at most 1
     - %
     - 0.1909
     - ``ss_m20_3v6_bcs`` and 2 more with the same figure
     - 0.8091
     - met (binding)
   * - line_regulation
     - at most 1
     - %
     - 0.1186
     - ``ff_85_3v0_wcs`` and 2 more with the same figure
     - 0.8814
     - met (binding)
   * - startup
     - at most 2
     - %
     - 0.002202
     - ``ff_m20_3v0_bcs``
     - 1.998
     - met (binding)
   * - supply_current
     - at most 100
     - uA
     - 56.96
     - ``slow_mos_fast_passives`` and 2 more with the same figure
     - 43.04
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
     - Output current (uA)
     - Slope (ppm/K)
     - Linearity (%)
     - Line regulation (%)
     - Startup (%)
     - Supply current (uA)
   * - ``tt_m20_3v0_typ``
     - tt
     - -20
     - 3.0
     - typ
     - 19.75
     - 3126
     - 0.167
     - 0.0605
     - 0.0002739
     - 38.04
   * - ``tt_m20_3v0_wcs``
     - tt
     - -20
     - 3.0
     - wcs
     - 17.78
     - 3143
     - 0.1525
     - 0.06328
     - 0.0002427
     - 34.36
   * - ``tt_m20_3v0_bcs``
     - tt
     - -20
     - 3.0
     - bcs
     - 22.2
     - 3105
     - 0.1843
     - 0.05762
     - 0.0003418
     - 42.62
   * - ``tt_m20_3v3_typ``
     - tt
     - -20
     - 3.3
     - typ
     - 19.75
     - 3125
     - 0.1677
     - 0.0605
     - 0.0001037
     - 38.04
   * - ``tt_m20_3v3_wcs``
     - tt
     - -20
     - 3.3
     - wcs
     - 17.78
     - 3143
     - 0.1533
     - 0.06328
     - 0.0002015
     - 34.36
   * - ``tt_m20_3v3_bcs``
     - tt
     - -20
     - 3.3
     - bcs
     - 22.2
     - 3105
     - 0.185
     - 0.05762
     - 6.485e-06
     - 42.62
   * - ``tt_m20_3v6_typ``
     - tt
     - -20
     - 3.6
     - typ
     - 19.76
     - 3127
     - 0.17
     - 0.0605
     - 0.0003809
     - 38.04
   * - ``tt_m20_3v6_wcs``
     - tt
     - -20
     - 3.6
     - wcs
     - 17.79
     - 3144
     - 0.156
     - 0.06328
     - 0.0004202
     - 34.36
   * - ``tt_m20_3v6_bcs``
     - tt
     - -20
     - 3.6
     - bcs
     - 22.21
     - 3106
     - 0.1869
     - 0.05762
     - 0.0003898
     - 42.62
   * - ``tt_27_3v0_typ``
     - tt
     - 27
     - 3.0
     - typ
     - 19.75
     - 3126
     - 0.167
     - 0.06125
     - 0.0002202
     - 43.67
   * - ``tt_27_3v0_wcs``
     - tt
     - 27
     - 3.0
     - wcs
     - 17.78
     - 3143
     - 0.1525
     - 0.06539
     - 0.0002818
     - 39.45
   * - ``tt_27_3v0_bcs``
     - tt
     - 27
     - 3.0
     - bcs
     - 22.2
     - 3105
     - 0.1843
     - 0.05699
     - 0.0002221
     - 48.92
   * - ``tt``
     - tt
     - 27
     - 3.3
     - typ
     - 19.75
     - 3125
     - 0.1677
     - 0.06125
     - 0.0003
     - 43.67
   * - ``tt_27_3v3_wcs``
     - tt
     - 27
     - 3.3
     - wcs
     - 17.78
     - 3143
     - 0.1533
     - 0.06539
     - 0.000394
     - 39.45
   * - ``tt_27_3v3_bcs``
     - tt
     - 27
     - 3.3
     - bcs
     - 22.2
     - 3105
     - 0.185
     - 0.05699
     - 0.0002511
     - 48.92
   * - ``tt_27_3v6_typ``
     - tt
     - 27
     - 3.6
     - typ
     - 19.76
     - 3127
     - 0.17
     - 0.06125
     - 0.0002938
     - 43.67
   * - ``tt_27_3v6_wcs``
     - tt
     - 27
     - 3.6
     - wcs
     - 17.79
     - 3144
     - 0.156
     - 0.06539
     - 0.000356
     - 39.45
   * - ``tt_27_3v6_bcs``
     - tt
     - 27
     - 3.6
     - bcs
     - 22.21
     - 3106
     - 0.1869
     - 0.05699
     - 0.0002661
     - 48.92
   * - ``tt_85_3v0_typ``
     - tt
     - 85
     - 3.0
     - typ
     - 19.75
     - 3126
     - 0.167
     - 0.07143
     - 8.761e-05
     - 50.7
   * - ``tt_85_3v0_wcs``
     - tt
     - 85
     - 3.0
     - wcs
     - 17.78
     - 3143
     - 0.1525
     - 0.07816
     - 7.709e-05
     - 45.79
   * - ``tt_85_3v0_bcs``
     - tt
     - 85
     - 3.0
     - bcs
     - 22.2
     - 3105
     - 0.1843
     - 0.06469
     - 4.608e-05
     - 56.8
   * - ``tt_85_3v3_typ``
     - tt
     - 85
     - 3.3
     - typ
     - 19.75
     - 3125
     - 0.1677
     - 0.07143
     - 5.743e-05
     - 50.7
   * - ``tt_85_3v3_wcs``
     - tt
     - 85
     - 3.3
     - wcs
     - 17.78
     - 3143
     - 0.1533
     - 0.07816
     - 8.587e-05
     - 45.79
   * - ``tt_85_3v3_bcs``
     - tt
     - 85
     - 3.3
     - bcs
     - 22.2
     - 3105
     - 0.185
     - 0.06469
     - 6.88e-05
     - 56.8
   * - ``tt_85_3v6_typ``
     - tt
     - 85
     - 3.6
     - typ
     - 19.76
     - 3127
     - 0.17
     - 0.07143
     - 5.726e-05
     - 50.7
   * - ``tt_85_3v6_wcs``
     - tt
     - 85
     - 3.6
     - wcs
     - 17.79
     - 3144
     - 0.156
     - 0.07816
     - 6.353e-05
     - 45.79
   * - ``tt_85_3v6_bcs``
     - tt
     - 85
     - 3.6
     - bcs
     - 22.21
     - 3106
     - 0.1869
     - 0.06469
     - 4.201e-05
     - 56.8
   * - ``ss_m20_3v0_typ``
     - ss
     - -20
     - 3.0
     - typ
     - 19.84
     - 3121
     - 0.1715
     - 0.04677
     - 0.0004728
     - 38.09
   * - ``slow_cold``
     - ss
     - -20
     - 3.0
     - wcs
     - 17.86
     - 3139
     - 0.1567
     - 0.04833
     - 0.001541
     - 34.38
   * - ``ss_m20_3v0_bcs``
     - ss
     - -20
     - 3.0
     - bcs
     - 22.31
     - 3100
     - 0.1893
     - 0.04522
     - 0.0004243
     - 42.71
   * - ``ss_m20_3v3_typ``
     - ss
     - -20
     - 3.3
     - typ
     - 19.84
     - 3121
     - 0.172
     - 0.04677
     - 0.001084
     - 38.09
   * - ``ss_m20_3v3_wcs``
     - ss
     - -20
     - 3.3
     - wcs
     - 17.86
     - 3138
     - 0.1572
     - 0.04833
     - 0.001242
     - 34.38
   * - ``ss_m20_3v3_bcs``
     - ss
     - -20
     - 3.3
     - bcs
     - 22.31
     - 3099
     - 0.1896
     - 0.04522
     - 0.001047
     - 42.71
   * - ``ss_m20_3v6_typ``
     - ss
     - -20
     - 3.6
     - typ
     - 19.85
     - 3121
     - 0.1735
     - 0.04677
     - 0.0009596
     - 38.09
   * - ``ss_m20_3v6_wcs``
     - ss
     - -20
     - 3.6
     - wcs
     - 17.87
     - 3139
     - 0.159
     - 0.04833
     - 0.001121
     - 34.38
   * - ``ss_m20_3v6_bcs``
     - ss
     - -20
     - 3.6
     - bcs
     - 22.32
     - 3100
     - 0.1909
     - 0.04522
     - 0.0009047
     - 42.71
   * - ``ss_27_3v0_typ``
     - ss
     - 27
     - 3.0
     - typ
     - 19.84
     - 3121
     - 0.1715
     - 0.04451
     - 0.0002466
     - 43.75
   * - ``ss_27_3v0_wcs``
     - ss
     - 27
     - 3.0
     - wcs
     - 17.86
     - 3139
     - 0.1567
     - 0.04697
     - 0.0002911
     - 39.5
   * - ``ss_27_3v0_bcs``
     - ss
     - 27
     - 3.0
     - bcs
     - 22.31
     - 3100
     - 0.1893
     - 0.04205
     - 0.0002326
     - 49.04
   * - ``ss_27_3v3_typ``
     - ss
     - 27
     - 3.3
     - typ
     - 19.84
     - 3121
     - 0.172
     - 0.04451
     - 5.776e-05
     - 43.75
   * - ``ss_27_3v3_wcs``
     - ss
     - 27
     - 3.3
     - wcs
     - 17.86
     - 3138
     - 0.1572
     - 0.04697
     - 9.358e-05
     - 39.5
   * - ``ss_27_3v3_bcs``
     - ss
     - 27
     - 3.3
     - bcs
     - 22.31
     - 3099
     - 0.1896
     - 0.04205
     - 8.543e-06
     - 49.04
   * - ``ss_27_3v6_typ``
     - ss
     - 27
     - 3.6
     - typ
     - 19.85
     - 3121
     - 0.1735
     - 0.04451
     - 0.0002498
     - 43.75
   * - ``ss_27_3v6_wcs``
     - ss
     - 27
     - 3.6
     - wcs
     - 17.87
     - 3139
     - 0.159
     - 0.04697
     - 0.0003315
     - 39.5
   * - ``ss_27_3v6_bcs``
     - ss
     - 27
     - 3.6
     - bcs
     - 22.32
     - 3100
     - 0.1909
     - 0.04205
     - 0.0001976
     - 49.04
   * - ``ss_85_3v0_typ``
     - ss
     - 85
     - 3.0
     - typ
     - 19.84
     - 3121
     - 0.1715
     - 0.04855
     - 7.36e-05
     - 50.81
   * - ``slow``
     - ss
     - 85
     - 3.0
     - wcs
     - 17.86
     - 3139
     - 0.1567
     - 0.05281
     - 6.741e-05
     - 45.87
   * - ``slow_mos_fast_passives``
     - ss
     - 85
     - 3.0
     - bcs
     - 22.31
     - 3100
     - 0.1893
     - 0.04434
     - 3.668e-05
     - 56.96
   * - ``ss_85_3v3_typ``
     - ss
     - 85
     - 3.3
     - typ
     - 19.84
     - 3121
     - 0.172
     - 0.04855
     - 5.887e-05
     - 50.81
   * - ``ss_85_3v3_wcs``
     - ss
     - 85
     - 3.3
     - wcs
     - 17.86
     - 3138
     - 0.1572
     - 0.05281
     - 6.242e-05
     - 45.87
   * - ``ss_85_3v3_bcs``
     - ss
     - 85
     - 3.3
     - bcs
     - 22.31
     - 3099
     - 0.1896
     - 0.04434
     - 2.426e-05
     - 56.96
   * - ``ss_85_3v6_typ``
     - ss
     - 85
     - 3.6
     - typ
     - 19.85
     - 3121
     - 0.1735
     - 0.04855
     - 4.231e-05
     - 50.81
   * - ``ss_85_3v6_wcs``
     - ss
     - 85
     - 3.6
     - wcs
     - 17.87
     - 3139
     - 0.159
     - 0.05281
     - 8.398e-05
     - 45.87
   * - ``ss_85_3v6_bcs``
     - ss
     - 85
     - 3.6
     - bcs
     - 22.32
     - 3100
     - 0.1909
     - 0.04434
     - 3.676e-05
     - 56.96
   * - ``ff_m20_3v0_typ``
     - ff
     - -20
     - 3.0
     - typ
     - 19.66
     - 3130
     - 0.1624
     - 0.08342
     - 0.0009748
     - 37.99
   * - ``ff_m20_3v0_wcs``
     - ff
     - -20
     - 3.0
     - wcs
     - 17.71
     - 3147
     - 0.1482
     - 0.08798
     - 0.000624
     - 34.34
   * - ``ff_m20_3v0_bcs``
     - ff
     - -20
     - 3.0
     - bcs
     - 22.08
     - 3110
     - 0.1797
     - 0.0786
     - 0.002202
     - 42.53
   * - ``ff_m20_3v3_typ``
     - ff
     - -20
     - 3.3
     - typ
     - 19.66
     - 3130
     - 0.1636
     - 0.08342
     - 0.0008872
     - 37.99
   * - ``ff_m20_3v3_wcs``
     - ff
     - -20
     - 3.3
     - wcs
     - 17.71
     - 3147
     - 0.1495
     - 0.08798
     - 0.0009871
     - 34.34
   * - ``ff_m20_3v3_bcs``
     - ff
     - -20
     - 3.3
     - bcs
     - 22.09
     - 3110
     - 0.1808
     - 0.0786
     - 0.0008194
     - 42.53
   * - ``ff_m20_3v6_typ``
     - ff
     - -20
     - 3.6
     - typ
     - 19.68
     - 3133
     - 0.1671
     - 0.08342
     - 0.0006972
     - 37.99
   * - ``fast_mos_slow_passives``
     - ff
     - -20
     - 3.6
     - wcs
     - 17.72
     - 3150
     - 0.1535
     - 0.08798
     - 0.0009124
     - 34.34
   * - ``fast``
     - ff
     - -20
     - 3.6
     - bcs
     - 22.1
     - 3112
     - 0.1838
     - 0.0786
     - 0.0006193
     - 42.53
   * - ``ff_27_3v0_typ``
     - ff
     - 27
     - 3.0
     - typ
     - 19.66
     - 3130
     - 0.1624
     - 0.08884
     - 3.988e-05
     - 43.6
   * - ``ff_27_3v0_wcs``
     - ff
     - 27
     - 3.0
     - wcs
     - 17.71
     - 3147
     - 0.1482
     - 0.09538
     - 5.475e-05
     - 39.41
   * - ``ff_27_3v0_bcs``
     - ff
     - 27
     - 3.0
     - bcs
     - 22.08
     - 3110
     - 0.1797
     - 0.08198
     - 6.113e-05
     - 48.8
   * - ``ff_27_3v3_typ``
     - ff
     - 27
     - 3.3
     - typ
     - 19.66
     - 3130
     - 0.1636
     - 0.08884
     - 0.0004389
     - 43.6
   * - ``ff_27_3v3_wcs``
     - ff
     - 27
     - 3.3
     - wcs
     - 17.71
     - 3147
     - 0.1495
     - 0.09538
     - 0.0005145
     - 39.41
   * - ``ff_27_3v3_bcs``
     - ff
     - 27
     - 3.3
     - bcs
     - 22.09
     - 3110
     - 0.1808
     - 0.08198
     - 0.0003554
     - 48.8
   * - ``ff_27_3v6_typ``
     - ff
     - 27
     - 3.6
     - typ
     - 19.68
     - 3133
     - 0.1671
     - 0.08884
     - 0.0002607
     - 43.6
   * - ``ff_27_3v6_wcs``
     - ff
     - 27
     - 3.6
     - wcs
     - 17.72
     - 3150
     - 0.1535
     - 0.09538
     - 0.0002693
     - 39.41
   * - ``ff_27_3v6_bcs``
     - ff
     - 27
     - 3.6
     - bcs
     - 22.1
     - 3112
     - 0.1838
     - 0.08198
     - 0.0002203
     - 48.8
   * - ``ff_85_3v0_typ``
     - ff
     - 85
     - 3.0
     - typ
     - 19.66
     - 3130
     - 0.1624
     - 0.1086
     - 1.654e-05
     - 50.59
   * - ``ff_85_3v0_wcs``
     - ff
     - 85
     - 3.0
     - wcs
     - 17.71
     - 3147
     - 0.1482
     - 0.1186
     - 1.909e-05
     - 45.72
   * - ``fast_hot_low``
     - ff
     - 85
     - 3.0
     - bcs
     - 22.08
     - 3110
     - 0.1797
     - 0.09858
     - 3.555e-05
     - 56.65
   * - ``ff_85_3v3_typ``
     - ff
     - 85
     - 3.3
     - typ
     - 19.66
     - 3130
     - 0.1636
     - 0.1086
     - 5.542e-05
     - 50.59
   * - ``ff_85_3v3_wcs``
     - ff
     - 85
     - 3.3
     - wcs
     - 17.71
     - 3147
     - 0.1495
     - 0.1186
     - 6.979e-05
     - 45.72
   * - ``ff_85_3v3_bcs``
     - ff
     - 85
     - 3.3
     - bcs
     - 22.09
     - 3110
     - 0.1808
     - 0.09858
     - 4.263e-05
     - 56.65
   * - ``ff_85_3v6_typ``
     - ff
     - 85
     - 3.6
     - typ
     - 19.68
     - 3133
     - 0.1671
     - 0.1086
     - 6.92e-06
     - 50.59
   * - ``ff_85_3v6_wcs``
     - ff
     - 85
     - 3.6
     - wcs
     - 17.72
     - 3150
     - 0.1535
     - 0.1186
     - 3.214e-05
     - 45.72
   * - ``ff_85_3v6_bcs``
     - ff
     - 85
     - 3.6
     - bcs
     - 22.1
     - 3112
     - 0.1838
     - 0.09858
     - 2.35e-05
     - 56.65
