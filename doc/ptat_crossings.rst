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
     - 22.37
     - ``ss_m20_3v6_bcs`` and 2 more with the same figure
     - 1.634
     - met (binding)
   * - slope
     - at least 3000, at most 3700
     - ppm/K
     - 3106
     - ``ss_m20_3v6_bcs`` and 2 more with the same figure
     - 106.2
     - met (binding)
   * - linearity
     - at most 1
     - %
     - 0.1881
     - ``ss_m20_3v6_bcs`` and 2 more with the same figure
     - 0.8119
     - met (binding)
   * - line_regulation
     - at most 1
     - %
     - 0.06717
     - ``ff_m20_3v0_wcs`` and 2 more with the same figure
     - 0.9328
     - met (binding)
   * - startup
     - at most 2
     - %
     - 0.0005221
     - ``tt_m20_3v0_wcs``
     - 1.999
     - met (binding)
   * - supply_current
     - at most 100
     - uA
     - 57.3
     - ``slow_mos_fast_passives`` and 2 more with the same figure
     - 42.7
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
     - 19.79
     - 3133
     - 0.1656
     - 0.04877
     - 0.0004109
     - 38.26
   * - ``tt_m20_3v0_wcs``
     - tt
     - -20
     - 3.0
     - wcs
     - 17.82
     - 3149
     - 0.1514
     - 0.05064
     - 0.0005221
     - 34.56
   * - ``tt_m20_3v0_bcs``
     - tt
     - -20
     - 3.0
     - bcs
     - 22.25
     - 3112
     - 0.1827
     - 0.0469
     - 0.0002608
     - 42.87
   * - ``tt_m20_3v3_typ``
     - tt
     - -20
     - 3.3
     - typ
     - 19.8
     - 3132
     - 0.1659
     - 0.04877
     - 0.0004108
     - 38.26
   * - ``tt_m20_3v3_wcs``
     - tt
     - -20
     - 3.3
     - wcs
     - 17.82
     - 3149
     - 0.1517
     - 0.05064
     - 0.0004568
     - 34.56
   * - ``tt_m20_3v3_bcs``
     - tt
     - -20
     - 3.3
     - bcs
     - 22.25
     - 3112
     - 0.1829
     - 0.0469
     - 0.0002086
     - 42.87
   * - ``tt_m20_3v6_typ``
     - tt
     - -20
     - 3.6
     - typ
     - 19.8
     - 3132
     - 0.1667
     - 0.04877
     - 5.867e-05
     - 38.26
   * - ``tt_m20_3v6_wcs``
     - tt
     - -20
     - 3.6
     - wcs
     - 17.83
     - 3149
     - 0.1526
     - 0.05064
     - 0.0002609
     - 34.56
   * - ``tt_m20_3v6_bcs``
     - tt
     - -20
     - 3.6
     - bcs
     - 22.26
     - 3112
     - 0.1835
     - 0.0469
     - 0
     - 42.87
   * - ``tt_27_3v0_typ``
     - tt
     - 27
     - 3.0
     - typ
     - 19.79
     - 3133
     - 0.1656
     - 0.04312
     - 0.000101
     - 43.93
   * - ``tt_27_3v0_wcs``
     - tt
     - 27
     - 3.0
     - wcs
     - 17.82
     - 3149
     - 0.1514
     - 0.04565
     - 5.612e-05
     - 39.68
   * - ``tt_27_3v0_bcs``
     - tt
     - 27
     - 3.0
     - bcs
     - 22.25
     - 3112
     - 0.1827
     - 0.04063
     - 8.99e-05
     - 49.21
   * - ``tt``
     - tt
     - 27
     - 3.3
     - typ
     - 19.8
     - 3132
     - 0.1659
     - 0.04312
     - 0.0002526
     - 43.93
   * - ``tt_27_3v3_wcs``
     - tt
     - 27
     - 3.3
     - wcs
     - 17.82
     - 3149
     - 0.1517
     - 0.04565
     - 0.0002805
     - 39.68
   * - ``tt_27_3v3_bcs``
     - tt
     - 27
     - 3.3
     - bcs
     - 22.25
     - 3112
     - 0.1829
     - 0.04063
     - 0.0001798
     - 49.21
   * - ``tt_27_3v6_typ``
     - tt
     - 27
     - 3.6
     - typ
     - 19.8
     - 3132
     - 0.1667
     - 0.04312
     - 5.05e-05
     - 43.93
   * - ``tt_27_3v6_wcs``
     - tt
     - 27
     - 3.6
     - wcs
     - 17.83
     - 3149
     - 0.1526
     - 0.04565
     - 5.609e-05
     - 39.68
   * - ``tt_27_3v6_bcs``
     - tt
     - 27
     - 3.6
     - bcs
     - 22.26
     - 3112
     - 0.1835
     - 0.04063
     - 4.493e-05
     - 49.21
   * - ``tt_85_3v0_typ``
     - tt
     - 85
     - 3.0
     - typ
     - 19.79
     - 3133
     - 0.1656
     - 0.04102
     - 0.0001293
     - 50.99
   * - ``tt_85_3v0_wcs``
     - tt
     - 85
     - 3.0
     - wcs
     - 17.82
     - 3149
     - 0.1514
     - 0.04476
     - 0.0001436
     - 46.05
   * - ``tt_85_3v0_bcs``
     - tt
     - 85
     - 3.0
     - bcs
     - 22.25
     - 3112
     - 0.1827
     - 0.0374
     - 0.0001151
     - 57.13
   * - ``tt_85_3v3_typ``
     - tt
     - 85
     - 3.3
     - typ
     - 19.8
     - 3132
     - 0.1659
     - 0.04102
     - 4.311e-05
     - 50.99
   * - ``tt_85_3v3_wcs``
     - tt
     - 85
     - 3.3
     - wcs
     - 17.82
     - 3149
     - 0.1517
     - 0.04476
     - 9.57e-05
     - 46.05
   * - ``tt_85_3v3_bcs``
     - tt
     - 85
     - 3.3
     - bcs
     - 22.25
     - 3112
     - 0.1829
     - 0.0374
     - 3.838e-05
     - 57.13
   * - ``tt_85_3v6_typ``
     - tt
     - 85
     - 3.6
     - typ
     - 19.8
     - 3132
     - 0.1667
     - 0.04102
     - 0.0001293
     - 50.99
   * - ``tt_85_3v6_wcs``
     - tt
     - 85
     - 3.6
     - wcs
     - 17.83
     - 3149
     - 0.1526
     - 0.04476
     - 0.0001435
     - 46.05
   * - ``tt_85_3v6_bcs``
     - tt
     - 85
     - 3.6
     - bcs
     - 22.26
     - 3112
     - 0.1835
     - 0.0374
     - 7.674e-05
     - 57.13
   * - ``ss_m20_3v0_typ``
     - ss
     - -20
     - 3.0
     - typ
     - 19.88
     - 3128
     - 0.1701
     - 0.04006
     - 0.0001752
     - 38.31
   * - ``slow_cold``
     - ss
     - -20
     - 3.0
     - wcs
     - 17.9
     - 3145
     - 0.1554
     - 0.041
     - 0.0004548
     - 34.58
   * - ``ss_m20_3v0_bcs``
     - ss
     - -20
     - 3.0
     - bcs
     - 22.36
     - 3107
     - 0.1876
     - 0.03918
     - 5.187e-05
     - 42.96
   * - ``ss_m20_3v3_typ``
     - ss
     - -20
     - 3.3
     - typ
     - 19.89
     - 3127
     - 0.1702
     - 0.04006
     - 0.0002336
     - 38.31
   * - ``ss_m20_3v3_wcs``
     - ss
     - -20
     - 3.3
     - wcs
     - 17.9
     - 3145
     - 0.1556
     - 0.041
     - 0.0003898
     - 34.58
   * - ``ss_m20_3v3_bcs``
     - ss
     - -20
     - 3.3
     - bcs
     - 22.36
     - 3107
     - 0.1877
     - 0.03918
     - 0.0001556
     - 42.96
   * - ``ss_m20_3v6_typ``
     - ss
     - -20
     - 3.6
     - typ
     - 19.89
     - 3127
     - 0.1708
     - 0.04006
     - 0.0003503
     - 38.31
   * - ``ss_m20_3v6_wcs``
     - ss
     - -20
     - 3.6
     - wcs
     - 17.9
     - 3144
     - 0.1562
     - 0.041
     - 0.0005195
     - 34.58
   * - ``ss_m20_3v6_bcs``
     - ss
     - -20
     - 3.6
     - bcs
     - 22.37
     - 3106
     - 0.1881
     - 0.03918
     - 0.0002074
     - 42.96
   * - ``ss_27_3v0_typ``
     - ss
     - 27
     - 3.0
     - typ
     - 19.88
     - 3128
     - 0.1701
     - 0.03393
     - 5.029e-05
     - 44
   * - ``ss_27_3v0_wcs``
     - ss
     - 27
     - 3.0
     - wcs
     - 17.9
     - 3145
     - 0.1554
     - 0.03526
     - 5.588e-05
     - 39.73
   * - ``ss_27_3v0_bcs``
     - ss
     - 27
     - 3.0
     - bcs
     - 22.36
     - 3107
     - 0.1876
     - 0.03268
     - 8.945e-05
     - 49.33
   * - ``ss_27_3v3_typ``
     - ss
     - 27
     - 3.3
     - typ
     - 19.89
     - 3127
     - 0.1702
     - 0.03393
     - 0.0002514
     - 44
   * - ``ss_27_3v3_wcs``
     - ss
     - 27
     - 3.3
     - wcs
     - 17.9
     - 3145
     - 0.1556
     - 0.03526
     - 0.0002794
     - 39.73
   * - ``ss_27_3v3_bcs``
     - ss
     - 27
     - 3.3
     - bcs
     - 22.36
     - 3107
     - 0.1877
     - 0.03268
     - 0.0001342
     - 49.33
   * - ``ss_27_3v6_typ``
     - ss
     - 27
     - 3.6
     - typ
     - 19.89
     - 3127
     - 0.1708
     - 0.03393
     - 5.028e-05
     - 44
   * - ``ss_27_3v6_wcs``
     - ss
     - 27
     - 3.6
     - wcs
     - 17.9
     - 3144
     - 0.1562
     - 0.03526
     - 0
     - 39.73
   * - ``ss_27_3v6_bcs``
     - ss
     - 27
     - 3.6
     - bcs
     - 22.37
     - 3106
     - 0.1881
     - 0.03268
     - 4.471e-05
     - 49.33
   * - ``ss_85_3v0_typ``
     - ss
     - 85
     - 3.0
     - typ
     - 19.88
     - 3128
     - 0.1701
     - 0.03033
     - 0.0001288
     - 51.11
   * - ``slow``
     - ss
     - 85
     - 3.0
     - wcs
     - 17.9
     - 3145
     - 0.1554
     - 0.0324
     - 0.0001906
     - 46.13
   * - ``slow_mos_fast_passives``
     - ss
     - 85
     - 3.0
     - bcs
     - 22.36
     - 3107
     - 0.1876
     - 0.02841
     - 7.639e-05
     - 57.3
   * - ``ss_85_3v3_typ``
     - ss
     - 85
     - 3.3
     - typ
     - 19.89
     - 3127
     - 0.1702
     - 0.03033
     - 0.0001717
     - 51.11
   * - ``ss_85_3v3_wcs``
     - ss
     - 85
     - 3.3
     - wcs
     - 17.9
     - 3145
     - 0.1556
     - 0.0324
     - 0.0001906
     - 46.13
   * - ``ss_85_3v3_bcs``
     - ss
     - 85
     - 3.3
     - bcs
     - 22.36
     - 3107
     - 0.1877
     - 0.02841
     - 7.638e-05
     - 57.3
   * - ``ss_85_3v6_typ``
     - ss
     - 85
     - 3.6
     - typ
     - 19.89
     - 3127
     - 0.1708
     - 0.03033
     - 0.0001287
     - 51.11
   * - ``ss_85_3v6_wcs``
     - ss
     - 85
     - 3.6
     - wcs
     - 17.9
     - 3144
     - 0.1562
     - 0.0324
     - 0.0001429
     - 46.13
   * - ``ss_85_3v6_bcs``
     - ss
     - 85
     - 3.6
     - bcs
     - 22.37
     - 3106
     - 0.1881
     - 0.02841
     - 0.0001146
     - 57.3
   * - ``ff_m20_3v0_typ``
     - ff
     - -20
     - 3.0
     - typ
     - 19.7
     - 3137
     - 0.1611
     - 0.06388
     - 0.0002359
     - 38.21
   * - ``ff_m20_3v0_wcs``
     - ff
     - -20
     - 3.0
     - wcs
     - 17.74
     - 3153
     - 0.1473
     - 0.06717
     - 0.0003934
     - 34.54
   * - ``ff_m20_3v0_bcs``
     - ff
     - -20
     - 3.0
     - bcs
     - 22.13
     - 3117
     - 0.1776
     - 0.06048
     - 0.0002097
     - 42.78
   * - ``ff_m20_3v3_typ``
     - ff
     - -20
     - 3.3
     - typ
     - 19.7
     - 3137
     - 0.1615
     - 0.06388
     - 0.0002949
     - 38.21
   * - ``ff_m20_3v3_wcs``
     - ff
     - -20
     - 3.3
     - wcs
     - 17.75
     - 3153
     - 0.1477
     - 0.06717
     - 0.0003933
     - 34.54
   * - ``ff_m20_3v3_bcs``
     - ff
     - -20
     - 3.3
     - bcs
     - 22.14
     - 3117
     - 0.178
     - 0.06048
     - 0.0002097
     - 42.78
   * - ``ff_m20_3v6_typ``
     - ff
     - -20
     - 3.6
     - typ
     - 19.71
     - 3137
     - 0.1627
     - 0.06388
     - 5.895e-05
     - 38.21
   * - ``fast_mos_slow_passives``
     - ff
     - -20
     - 3.6
     - wcs
     - 17.76
     - 3153
     - 0.1492
     - 0.06717
     - 0.0001966
     - 34.54
   * - ``fast``
     - ff
     - -20
     - 3.6
     - bcs
     - 22.15
     - 3117
     - 0.1789
     - 0.06048
     - 5.24e-05
     - 42.78
   * - ``ff_27_3v0_typ``
     - ff
     - 27
     - 3.0
     - typ
     - 19.7
     - 3137
     - 0.1611
     - 0.05919
     - 0.0002538
     - 43.85
   * - ``ff_27_3v0_wcs``
     - ff
     - 27
     - 3.0
     - wcs
     - 17.74
     - 3153
     - 0.1473
     - 0.06352
     - 0.0002818
     - 39.63
   * - ``ff_27_3v0_bcs``
     - ff
     - 27
     - 3.0
     - bcs
     - 22.13
     - 3117
     - 0.1776
     - 0.05478
     - 0.0001355
     - 49.09
   * - ``ff_27_3v3_typ``
     - ff
     - 27
     - 3.3
     - typ
     - 19.7
     - 3137
     - 0.1615
     - 0.05919
     - 0.0002538
     - 43.85
   * - ``ff_27_3v3_wcs``
     - ff
     - 27
     - 3.3
     - wcs
     - 17.75
     - 3153
     - 0.1477
     - 0.06352
     - 0.0003381
     - 39.63
   * - ``ff_27_3v3_bcs``
     - ff
     - 27
     - 3.3
     - bcs
     - 22.14
     - 3117
     - 0.178
     - 0.05478
     - 0.0001807
     - 49.09
   * - ``ff_27_3v6_typ``
     - ff
     - 27
     - 3.6
     - typ
     - 19.71
     - 3137
     - 0.1627
     - 0.05919
     - 0
     - 43.85
   * - ``ff_27_3v6_wcs``
     - ff
     - 27
     - 3.6
     - wcs
     - 17.76
     - 3153
     - 0.1492
     - 0.06352
     - 0
     - 39.63
   * - ``ff_27_3v6_bcs``
     - ff
     - 27
     - 3.6
     - bcs
     - 22.15
     - 3117
     - 0.1789
     - 0.05478
     - 9.031e-05
     - 49.09
   * - ``ff_85_3v0_typ``
     - ff
     - 85
     - 3.0
     - typ
     - 19.7
     - 3137
     - 0.1611
     - 0.05968
     - 8.661e-05
     - 50.88
   * - ``ff_85_3v0_wcs``
     - ff
     - 85
     - 3.0
     - wcs
     - 17.74
     - 3153
     - 0.1473
     - 0.06591
     - 4.805e-05
     - 45.97
   * - ``fast_hot_low``
     - ff
     - 85
     - 3.0
     - bcs
     - 22.13
     - 3117
     - 0.1776
     - 0.05345
     - 3.857e-05
     - 56.97
   * - ``ff_85_3v3_typ``
     - ff
     - 85
     - 3.3
     - typ
     - 19.7
     - 3137
     - 0.1615
     - 0.05968
     - 4.33e-05
     - 50.88
   * - ``ff_85_3v3_wcs``
     - ff
     - 85
     - 3.3
     - wcs
     - 17.75
     - 3153
     - 0.1477
     - 0.06591
     - 4.804e-05
     - 45.97
   * - ``ff_85_3v3_bcs``
     - ff
     - 85
     - 3.3
     - bcs
     - 22.14
     - 3117
     - 0.178
     - 0.05345
     - 0
     - 56.97
   * - ``ff_85_3v6_typ``
     - ff
     - 85
     - 3.6
     - typ
     - 19.71
     - 3137
     - 0.1627
     - 0.05968
     - 0
     - 50.88
   * - ``ff_85_3v6_wcs``
     - ff
     - 85
     - 3.6
     - wcs
     - 17.76
     - 3153
     - 0.1492
     - 0.06591
     - 0
     - 45.97
   * - ``ff_85_3v6_bcs``
     - ff
     - 85
     - 3.6
     - bcs
     - 22.15
     - 3117
     - 0.1789
     - 0.05345
     - 3.855e-05
     - 56.97
