.. written by luzprim.crossings (python -m luzprim crossings); do not edit

Crossing study of the LNA
=========================

Before the LNA's corners count as closed, we run its ``dc``, ``ac``, ``noise`` and ``cmloop`` benches once at every crossing of the specification's ranges, 81 crossings in all. They cross the MOS corners tt, ss and ff, the temperatures -20, 27 and 85 C, the supplies 3.0, 3.3 and 3.6 V, and three passive corners, in which rppd and MIM are both typ, both wcs or both bcs. The study holds the 7 locked corners of ``signoff/lna.limits.toml`` under their own names and names the others by MOS corner, temperature, supply and passives, so ``ss_m20_3v0_wcs`` is ss at -20 C and 3.0 V with wcs passives.

Every run is on the R/C-extracted layout, with one ngspice thread a run, by ``signoff sim build/crossings/lna_crossings.toml BENCH``. The study copies the layout and the decks next to its configuration before the first run, so a build elsewhere cannot change them halfway. It does not run in CI.

The figures come from ``python -m luzprim crossings`` with signoff 1.6c on 2026-12-20, which took 15 minutes on six cores.

Note that the ``supply_current`` row is judged at vdd = 3.3 V at every crossing, because its row in the limits file sets ``at``. Its figure does not follow the crossing's own supply, so the three supplies of one MOS corner, temperature and passive corner give the same current.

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
   * - supply_current
     - at most 1.5
     - mA
     - 1.203
     - ``ff_m20_3v0_typ`` and 8 more with the same figure
     - 0.2967
     - met (binding)
   * - gain
     - at least 20
     - dB
     - 21.86
     - ``slow_mos_fast_passives``
     - 1.855
     - met (binding)
   * - bandwidth
     - at least 15
     - MHz
     - 17.09
     - ``slow``
     - 2.085
     - met (binding)
   * - noise_1m
     - at most 5
     - nV/rtHz
     - 2.853
     - ``slow_mos_fast_passives``
     - 2.147
     - met (binding)
   * - noise_100k
     - at most 15
     - nV/rtHz
     - 4.078
     - ``slow_mos_fast_passives``
     - 10.92
     - met (stretch)
   * - flatness
     - at most 0.5
     - dB
     - 1.168
     - ``slow``
     - -0.6676
     - missed (stretch)
   * - cm_phase_margin
     - at least 45
     - deg
     - 79.93
     - ``ff_m20_3v0_bcs``
     - 34.93
     - met (binding)

Misses
------

Every run gave its figures, and every crossing meets every binding row.

The stretch row ``flatness`` (at most 0.5 dB) is missed at 81 of 81 crossings. It gates nothing.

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
     - Supply current (mA)
     - Gain (dB)
     - Bandwidth (MHz)
     - Noise at 1 MHz (nV/rtHz)
     - Noise at 100 kHz (nV/rtHz)
     - Flatness (dB)
     - CM phase margin (deg)
   * - ``tt_m20_3v0_typ``
     - tt
     - -20
     - 3.0
     - typ
     - 1.201
     - 24.49
     - 18.85
     - 2.154
     - 3.138
     - 0.9808
     - 80.92
   * - ``tt_m20_3v0_wcs``
     - tt
     - -20
     - 3.0
     - wcs
     - 1.201
     - 25.2
     - 17.38
     - 2.151
     - 3.135
     - 1.133
     - 81.51
   * - ``tt_m20_3v0_bcs``
     - tt
     - -20
     - 3.0
     - bcs
     - 1.201
     - 23.71
     - 20.6
     - 2.159
     - 3.141
     - 0.8352
     - 80.21
   * - ``tt_m20_3v3_typ``
     - tt
     - -20
     - 3.3
     - typ
     - 1.201
     - 24.53
     - 18.85
     - 2.143
     - 3.129
     - 0.98
     - 80.89
   * - ``tt_m20_3v3_wcs``
     - tt
     - -20
     - 3.3
     - wcs
     - 1.201
     - 25.24
     - 17.39
     - 2.139
     - 3.126
     - 1.132
     - 81.47
   * - ``tt_m20_3v3_bcs``
     - tt
     - -20
     - 3.3
     - bcs
     - 1.201
     - 23.75
     - 20.6
     - 2.147
     - 3.132
     - 0.8345
     - 80.19
   * - ``tt_m20_3v6_typ``
     - tt
     - -20
     - 3.6
     - typ
     - 1.201
     - 24.54
     - 18.86
     - 2.134
     - 3.124
     - 0.9792
     - 80.98
   * - ``tt_m20_3v6_wcs``
     - tt
     - -20
     - 3.6
     - wcs
     - 1.201
     - 25.25
     - 17.39
     - 2.131
     - 3.122
     - 1.131
     - 81.55
   * - ``tt_m20_3v6_bcs``
     - tt
     - -20
     - 3.6
     - bcs
     - 1.201
     - 23.77
     - 20.61
     - 2.139
     - 3.127
     - 0.8338
     - 80.3
   * - ``tt_27_3v0_typ``
     - tt
     - 27
     - 3.0
     - typ
     - 1.2
     - 23.72
     - 18.74
     - 2.442
     - 3.519
     - 0.9908
     - 81.08
   * - ``tt_27_3v0_wcs``
     - tt
     - 27
     - 3.0
     - wcs
     - 1.2
     - 24.43
     - 17.27
     - 2.438
     - 3.516
     - 1.145
     - 81.67
   * - ``tt_27_3v0_bcs``
     - tt
     - 27
     - 3.0
     - bcs
     - 1.2
     - 22.94
     - 20.49
     - 2.448
     - 3.523
     - 0.8431
     - 80.38
   * - ``tt``
     - tt
     - 27
     - 3.3
     - typ
     - 1.2
     - 23.77
     - 18.75
     - 2.427
     - 3.506
     - 0.9898
     - 80.96
   * - ``tt_27_3v3_wcs``
     - tt
     - 27
     - 3.3
     - wcs
     - 1.2
     - 24.48
     - 17.28
     - 2.422
     - 3.503
     - 1.144
     - 81.54
   * - ``tt_27_3v3_bcs``
     - tt
     - 27
     - 3.3
     - bcs
     - 1.2
     - 22.99
     - 20.5
     - 2.432
     - 3.51
     - 0.8423
     - 80.27
   * - ``tt_27_3v6_typ``
     - tt
     - 27
     - 3.6
     - typ
     - 1.2
     - 23.8
     - 18.76
     - 2.415
     - 3.497
     - 0.989
     - 81.03
   * - ``tt_27_3v6_wcs``
     - tt
     - 27
     - 3.6
     - wcs
     - 1.2
     - 24.51
     - 17.29
     - 2.411
     - 3.494
     - 1.143
     - 81.6
   * - ``tt_27_3v6_bcs``
     - tt
     - 27
     - 3.6
     - bcs
     - 1.2
     - 23.02
     - 20.51
     - 2.42
     - 3.5
     - 0.8416
     - 80.35
   * - ``tt_85_3v0_typ``
     - tt
     - 85
     - 3.0
     - typ
     - 1.198
     - 22.83
     - 18.57
     - 2.798
     - 3.969
     - 1.007
     - 81.18
   * - ``tt_85_3v0_wcs``
     - tt
     - 85
     - 3.0
     - wcs
     - 1.198
     - 23.55
     - 17.11
     - 2.793
     - 3.964
     - 1.165
     - 81.76
   * - ``tt_85_3v0_bcs``
     - tt
     - 85
     - 3.0
     - bcs
     - 1.198
     - 22.04
     - 20.31
     - 2.805
     - 3.973
     - 0.8563
     - 80.48
   * - ``tt_85_3v3_typ``
     - tt
     - 85
     - 3.3
     - typ
     - 1.198
     - 22.89
     - 18.58
     - 2.777
     - 3.949
     - 1.006
     - 80.98
   * - ``tt_85_3v3_wcs``
     - tt
     - 85
     - 3.3
     - wcs
     - 1.198
     - 23.6
     - 17.12
     - 2.772
     - 3.944
     - 1.163
     - 81.55
   * - ``tt_85_3v3_bcs``
     - tt
     - 85
     - 3.3
     - bcs
     - 1.198
     - 22.1
     - 20.33
     - 2.784
     - 3.953
     - 0.8553
     - 80.29
   * - ``tt_85_3v6_typ``
     - tt
     - 85
     - 3.6
     - typ
     - 1.198
     - 22.93
     - 18.59
     - 2.761
     - 3.934
     - 1.005
     - 81.02
   * - ``tt_85_3v6_wcs``
     - tt
     - 85
     - 3.6
     - wcs
     - 1.198
     - 23.65
     - 17.13
     - 2.755
     - 3.93
     - 1.162
     - 81.59
   * - ``tt_85_3v6_bcs``
     - tt
     - 85
     - 3.6
     - bcs
     - 1.198
     - 22.14
     - 20.34
     - 2.768
     - 3.939
     - 0.8544
     - 80.33
   * - ``ss_m20_3v0_typ``
     - ss
     - -20
     - 3.0
     - typ
     - 1.199
     - 24.3
     - 18.81
     - 2.192
     - 3.223
     - 0.9842
     - 81.32
   * - ``slow_cold``
     - ss
     - -20
     - 3.0
     - wcs
     - 1.199
     - 25.01
     - 17.34
     - 2.188
     - 3.22
     - 1.137
     - 81.9
   * - ``ss_m20_3v0_bcs``
     - ss
     - -20
     - 3.0
     - bcs
     - 1.199
     - 23.52
     - 20.56
     - 2.196
     - 3.226
     - 0.8381
     - 80.62
   * - ``ss_m20_3v3_typ``
     - ss
     - -20
     - 3.3
     - typ
     - 1.199
     - 24.34
     - 18.82
     - 2.178
     - 3.212
     - 0.9834
     - 81.08
   * - ``ss_m20_3v3_wcs``
     - ss
     - -20
     - 3.3
     - wcs
     - 1.199
     - 25.05
     - 17.35
     - 2.174
     - 3.209
     - 1.136
     - 81.64
   * - ``ss_m20_3v3_bcs``
     - ss
     - -20
     - 3.3
     - bcs
     - 1.199
     - 23.56
     - 20.57
     - 2.182
     - 3.215
     - 0.8374
     - 80.4
   * - ``ss_m20_3v6_typ``
     - ss
     - -20
     - 3.6
     - typ
     - 1.199
     - 24.37
     - 18.83
     - 2.168
     - 3.205
     - 0.9826
     - 81.16
   * - ``ss_m20_3v6_wcs``
     - ss
     - -20
     - 3.6
     - wcs
     - 1.199
     - 25.08
     - 17.36
     - 2.164
     - 3.203
     - 1.135
     - 81.72
   * - ``ss_m20_3v6_bcs``
     - ss
     - -20
     - 3.6
     - bcs
     - 1.199
     - 23.59
     - 20.57
     - 2.172
     - 3.208
     - 0.8367
     - 80.49
   * - ``ss_27_3v0_typ``
     - ss
     - 27
     - 3.0
     - typ
     - 1.198
     - 23.53
     - 18.71
     - 2.484
     - 3.614
     - 0.9939
     - 81.47
   * - ``ss_27_3v0_wcs``
     - ss
     - 27
     - 3.0
     - wcs
     - 1.198
     - 24.25
     - 17.24
     - 2.48
     - 3.61
     - 1.149
     - 82.04
   * - ``ss_27_3v0_bcs``
     - ss
     - 27
     - 3.0
     - bcs
     - 1.198
     - 22.75
     - 20.45
     - 2.49
     - 3.617
     - 0.8458
     - 80.78
   * - ``ss_27_3v3_typ``
     - ss
     - 27
     - 3.3
     - typ
     - 1.198
     - 23.6
     - 18.72
     - 2.465
     - 3.595
     - 0.993
     - 81.16
   * - ``ss_27_3v3_wcs``
     - ss
     - 27
     - 3.3
     - wcs
     - 1.198
     - 24.31
     - 17.25
     - 2.46
     - 3.592
     - 1.148
     - 81.72
   * - ``ss_27_3v3_bcs``
     - ss
     - 27
     - 3.3
     - bcs
     - 1.198
     - 22.82
     - 20.46
     - 2.47
     - 3.599
     - 0.845
     - 80.48
   * - ``ss_27_3v6_typ``
     - ss
     - 27
     - 3.6
     - typ
     - 1.198
     - 23.63
     - 18.72
     - 2.453
     - 3.586
     - 0.9922
     - 81.21
   * - ``ss_27_3v6_wcs``
     - ss
     - 27
     - 3.6
     - wcs
     - 1.198
     - 24.34
     - 17.26
     - 2.448
     - 3.583
     - 1.147
     - 81.77
   * - ``ss_27_3v6_bcs``
     - ss
     - 27
     - 3.6
     - bcs
     - 1.198
     - 22.84
     - 20.47
     - 2.458
     - 3.59
     - 0.8443
     - 80.54
   * - ``ss_85_3v0_typ``
     - ss
     - 85
     - 3.0
     - typ
     - 1.196
     - 22.64
     - 18.54
     - 2.846
     - 4.073
     - 1.01
     - 81.55
   * - ``slow``
     - ss
     - 85
     - 3.0
     - wcs
     - 1.196
     - 23.36
     - 17.09
     - 2.84
     - 4.068
     - 1.168
     - 82.11
   * - ``slow_mos_fast_passives``
     - ss
     - 85
     - 3.0
     - bcs
     - 1.196
     - 21.86
     - 20.28
     - 2.853
     - 4.078
     - 0.8585
     - 80.87
   * - ``ss_85_3v3_typ``
     - ss
     - 85
     - 3.3
     - typ
     - 1.196
     - 22.72
     - 18.55
     - 2.822
     - 4.049
     - 1.008
     - 81.19
   * - ``ss_85_3v3_wcs``
     - ss
     - 85
     - 3.3
     - wcs
     - 1.196
     - 23.44
     - 17.1
     - 2.816
     - 4.045
     - 1.166
     - 81.75
   * - ``ss_85_3v3_bcs``
     - ss
     - 85
     - 3.3
     - bcs
     - 1.196
     - 21.93
     - 20.3
     - 2.829
     - 4.054
     - 0.8576
     - 80.51
   * - ``ss_85_3v6_typ``
     - ss
     - 85
     - 3.6
     - typ
     - 1.196
     - 22.78
     - 18.56
     - 2.801
     - 4.029
     - 1.007
     - 81.2
   * - ``ss_85_3v6_wcs``
     - ss
     - 85
     - 3.6
     - wcs
     - 1.196
     - 23.49
     - 17.11
     - 2.795
     - 4.025
     - 1.165
     - 81.76
   * - ``ss_85_3v6_bcs``
     - ss
     - 85
     - 3.6
     - bcs
     - 1.196
     - 21.99
     - 20.31
     - 2.808
     - 4.034
     - 0.8567
     - 80.53
   * - ``ff_m20_3v0_typ``
     - ff
     - -20
     - 3.0
     - typ
     - 1.203
     - 24.67
     - 18.88
     - 2.12
     - 3.056
     - 0.9777
     - 80.65
   * - ``ff_m20_3v0_wcs``
     - ff
     - -20
     - 3.0
     - wcs
     - 1.203
     - 25.38
     - 17.41
     - 2.116
     - 3.054
     - 1.13
     - 81.26
   * - ``ff_m20_3v0_bcs``
     - ff
     - -20
     - 3.0
     - bcs
     - 1.203
     - 23.89
     - 20.63
     - 2.124
     - 3.059
     - 0.8325
     - 79.93
   * - ``ff_m20_3v3_typ``
     - ff
     - -20
     - 3.3
     - typ
     - 1.203
     - 24.69
     - 18.89
     - 2.11
     - 3.05
     - 0.9768
     - 80.7
   * - ``ff_m20_3v3_wcs``
     - ff
     - -20
     - 3.3
     - wcs
     - 1.203
     - 25.4
     - 17.42
     - 2.107
     - 3.047
     - 1.129
     - 81.29
   * - ``ff_m20_3v3_bcs``
     - ff
     - -20
     - 3.3
     - bcs
     - 1.203
     - 23.92
     - 20.64
     - 2.114
     - 3.053
     - 0.8318
     - 80
   * - ``ff_m20_3v6_typ``
     - ff
     - -20
     - 3.6
     - typ
     - 1.203
     - 24.71
     - 18.9
     - 2.102
     - 3.044
     - 0.976
     - 80.81
   * - ``fast_mos_slow_passives``
     - ff
     - -20
     - 3.6
     - wcs
     - 1.203
     - 25.42
     - 17.43
     - 2.098
     - 3.041
     - 1.128
     - 81.39
   * - ``fast``
     - ff
     - -20
     - 3.6
     - bcs
     - 1.203
     - 23.93
     - 20.65
     - 2.106
     - 3.047
     - 0.8311
     - 80.11
   * - ``ff_27_3v0_typ``
     - ff
     - 27
     - 3.0
     - typ
     - 1.202
     - 23.9
     - 18.77
     - 2.404
     - 3.429
     - 0.988
     - 80.78
   * - ``ff_27_3v0_wcs``
     - ff
     - 27
     - 3.0
     - wcs
     - 1.202
     - 24.61
     - 17.3
     - 2.399
     - 3.426
     - 1.142
     - 81.38
   * - ``ff_27_3v0_bcs``
     - ff
     - 27
     - 3.0
     - bcs
     - 1.202
     - 23.12
     - 20.52
     - 2.409
     - 3.433
     - 0.8408
     - 80.06
   * - ``ff_27_3v3_typ``
     - ff
     - 27
     - 3.3
     - typ
     - 1.202
     - 23.94
     - 18.78
     - 2.39
     - 3.419
     - 0.987
     - 80.77
   * - ``ff_27_3v3_wcs``
     - ff
     - 27
     - 3.3
     - wcs
     - 1.202
     - 24.65
     - 17.31
     - 2.386
     - 3.415
     - 1.141
     - 81.36
   * - ``ff_27_3v3_bcs``
     - ff
     - 27
     - 3.3
     - bcs
     - 1.202
     - 23.15
     - 20.53
     - 2.395
     - 3.422
     - 0.84
     - 80.07
   * - ``ff_27_3v6_typ``
     - ff
     - 27
     - 3.6
     - typ
     - 1.202
     - 23.97
     - 18.79
     - 2.38
     - 3.411
     - 0.9861
     - 80.86
   * - ``ff_27_3v6_wcs``
     - ff
     - 27
     - 3.6
     - wcs
     - 1.202
     - 24.68
     - 17.32
     - 2.376
     - 3.408
     - 1.14
     - 81.44
   * - ``ff_27_3v6_bcs``
     - ff
     - 27
     - 3.6
     - bcs
     - 1.202
     - 23.18
     - 20.54
     - 2.385
     - 3.415
     - 0.8392
     - 80.16
   * - ``ff_85_3v0_typ``
     - ff
     - 85
     - 3.0
     - typ
     - 1.2
     - 23
     - 18.58
     - 2.754
     - 3.869
     - 1.006
     - 80.85
   * - ``ff_85_3v0_wcs``
     - ff
     - 85
     - 3.0
     - wcs
     - 1.2
     - 23.72
     - 17.12
     - 2.749
     - 3.865
     - 1.163
     - 81.45
   * - ``fast_hot_low``
     - ff
     - 85
     - 3.0
     - bcs
     - 1.2
     - 22.21
     - 20.33
     - 2.761
     - 3.874
     - 0.8553
     - 80.14
   * - ``ff_85_3v3_typ``
     - ff
     - 85
     - 3.3
     - typ
     - 1.2
     - 23.05
     - 18.6
     - 2.736
     - 3.852
     - 1.004
     - 80.78
   * - ``ff_85_3v3_wcs``
     - ff
     - 85
     - 3.3
     - wcs
     - 1.2
     - 23.77
     - 17.14
     - 2.73
     - 3.848
     - 1.161
     - 81.37
   * - ``ff_85_3v3_bcs``
     - ff
     - 85
     - 3.3
     - bcs
     - 1.2
     - 22.27
     - 20.34
     - 2.742
     - 3.857
     - 0.8539
     - 80.07
   * - ``ff_85_3v6_typ``
     - ff
     - 85
     - 3.6
     - typ
     - 1.2
     - 23.09
     - 18.61
     - 2.721
     - 3.84
     - 1.003
     - 80.84
   * - ``ff_85_3v6_wcs``
     - ff
     - 85
     - 3.6
     - wcs
     - 1.2
     - 23.8
     - 17.15
     - 2.716
     - 3.836
     - 1.16
     - 81.42
   * - ``ff_85_3v6_bcs``
     - ff
     - 85
     - 3.6
     - bcs
     - 1.2
     - 22.3
     - 20.36
     - 2.728
     - 3.845
     - 0.8528
     - 80.14
