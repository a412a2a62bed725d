.. written by luzprim.crossings (python -m luzprim crossings); do not edit

Crossing study of the LNA
=========================

Before the LNA's corners count as closed, we run its ``dc``, ``ac``, ``noise`` and ``cmloop`` benches once at every crossing of the specification's ranges, 81 crossings in all. They cross the MOS corners tt, ss and ff, the temperatures -20, 27 and 85 C, the supplies 3.0, 3.3 and 3.6 V, and three passive corners, in which rppd and MIM are both typ, both wcs or both bcs. The study holds the 7 locked corners of ``signoff/lna.limits.toml`` under their own names and names the others by MOS corner, temperature, supply and passives, so ``ss_m20_3v0_wcs`` is ss at -20 C and 3.0 V with wcs passives.

Every run is on the R/C-extracted layout, with one ngspice thread a run, by ``signoff sim build/crossings/lna_crossings.toml BENCH``. The study copies the layout and the decks next to its configuration before the first run, so a build elsewhere cannot change them halfway. It does not run in CI.

The figures come from make crossings BLOCK=lna with signoff 1.6c on 2026-12-21.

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
     - 1.183
     - ``ff_27_3v0_typ`` and 8 more with the same figure
     - 0.3171
     - met (binding)
   * - gain
     - at least 20
     - dB
     - 21.87
     - ``slow_mos_fast_passives``
     - 1.872
     - met (binding)
   * - bandwidth
     - at least 15
     - MHz
     - 17.06
     - ``slow``
     - 2.061
     - met (binding)
   * - noise_1m
     - at most 5
     - nV/rtHz
     - 2.85
     - ``slow_mos_fast_passives``
     - 2.15
     - met (binding)
   * - noise_100k
     - at most 15
     - nV/rtHz
     - 4.073
     - ``slow_mos_fast_passives``
     - 10.93
     - met (stretch)
   * - flatness
     - at most 0.5
     - dB
     - 1.171
     - ``slow``
     - -0.6706
     - missed (stretch)
   * - cm_phase_margin
     - at least 45
     - deg
     - 81.99
     - ``fast_hot_low``
     - 36.99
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
     - 1.181
     - 24.5
     - 18.82
     - 2.153
     - 3.136
     - 0.9829
     - 82.77
   * - ``tt_m20_3v0_wcs``
     - tt
     - -20
     - 3.0
     - wcs
     - 1.181
     - 25.21
     - 17.36
     - 2.15
     - 3.133
     - 1.136
     - 83.24
   * - ``tt_m20_3v0_bcs``
     - tt
     - -20
     - 3.0
     - bcs
     - 1.181
     - 23.72
     - 20.57
     - 2.157
     - 3.139
     - 0.8369
     - 82.2
   * - ``tt_m20_3v3_typ``
     - tt
     - -20
     - 3.3
     - typ
     - 1.181
     - 24.53
     - 18.83
     - 2.142
     - 3.127
     - 0.9821
     - 82.81
   * - ``tt_m20_3v3_wcs``
     - tt
     - -20
     - 3.3
     - wcs
     - 1.181
     - 25.24
     - 17.36
     - 2.138
     - 3.125
     - 1.135
     - 83.28
   * - ``tt_m20_3v3_bcs``
     - tt
     - -20
     - 3.3
     - bcs
     - 1.181
     - 23.75
     - 20.58
     - 2.146
     - 3.13
     - 0.8362
     - 82.25
   * - ``tt_m20_3v6_typ``
     - tt
     - -20
     - 3.6
     - typ
     - 1.181
     - 24.55
     - 18.84
     - 2.134
     - 3.124
     - 0.9813
     - 82.89
   * - ``tt_m20_3v6_wcs``
     - tt
     - -20
     - 3.6
     - wcs
     - 1.181
     - 25.26
     - 17.37
     - 2.131
     - 3.121
     - 1.134
     - 83.35
   * - ``tt_m20_3v6_bcs``
     - tt
     - -20
     - 3.6
     - bcs
     - 1.181
     - 23.77
     - 20.59
     - 2.138
     - 3.126
     - 0.8356
     - 82.33
   * - ``tt_27_3v0_typ``
     - tt
     - 27
     - 3.0
     - typ
     - 1.181
     - 23.73
     - 18.72
     - 2.439
     - 3.515
     - 0.993
     - 82.79
   * - ``tt_27_3v0_wcs``
     - tt
     - 27
     - 3.0
     - wcs
     - 1.181
     - 24.45
     - 17.25
     - 2.435
     - 3.512
     - 1.148
     - 83.26
   * - ``tt_27_3v0_bcs``
     - tt
     - 27
     - 3.0
     - bcs
     - 1.181
     - 22.95
     - 20.46
     - 2.445
     - 3.518
     - 0.845
     - 82.23
   * - ``tt``
     - tt
     - 27
     - 3.3
     - typ
     - 1.181
     - 23.77
     - 18.73
     - 2.426
     - 3.504
     - 0.9921
     - 82.8
   * - ``tt_27_3v3_wcs``
     - tt
     - 27
     - 3.3
     - wcs
     - 1.181
     - 24.49
     - 17.26
     - 2.422
     - 3.501
     - 1.147
     - 83.27
   * - ``tt_27_3v3_bcs``
     - tt
     - 27
     - 3.3
     - bcs
     - 1.181
     - 22.99
     - 20.47
     - 2.432
     - 3.508
     - 0.8442
     - 82.24
   * - ``tt_27_3v6_typ``
     - tt
     - 27
     - 3.6
     - typ
     - 1.181
     - 23.8
     - 18.74
     - 2.415
     - 3.495
     - 0.9912
     - 82.86
   * - ``tt_27_3v6_wcs``
     - tt
     - 27
     - 3.6
     - wcs
     - 1.181
     - 24.52
     - 17.27
     - 2.41
     - 3.492
     - 1.146
     - 83.33
   * - ``tt_27_3v6_bcs``
     - tt
     - 27
     - 3.6
     - bcs
     - 1.181
     - 23.02
     - 20.48
     - 2.42
     - 3.499
     - 0.8434
     - 82.31
   * - ``tt_85_3v0_typ``
     - tt
     - 85
     - 3.0
     - typ
     - 1.181
     - 22.84
     - 18.54
     - 2.797
     - 3.966
     - 1.01
     - 82.75
   * - ``tt_85_3v0_wcs``
     - tt
     - 85
     - 3.0
     - wcs
     - 1.181
     - 23.56
     - 17.08
     - 2.791
     - 3.961
     - 1.168
     - 83.22
   * - ``tt_85_3v0_bcs``
     - tt
     - 85
     - 3.0
     - bcs
     - 1.181
     - 22.05
     - 20.28
     - 2.803
     - 3.97
     - 0.8586
     - 82.18
   * - ``tt_85_3v3_typ``
     - tt
     - 85
     - 3.3
     - typ
     - 1.181
     - 22.89
     - 18.56
     - 2.777
     - 3.947
     - 1.008
     - 82.72
   * - ``tt_85_3v3_wcs``
     - tt
     - 85
     - 3.3
     - wcs
     - 1.181
     - 23.61
     - 17.1
     - 2.771
     - 3.943
     - 1.166
     - 83.19
   * - ``tt_85_3v3_bcs``
     - tt
     - 85
     - 3.3
     - bcs
     - 1.181
     - 22.11
     - 20.3
     - 2.783
     - 3.952
     - 0.8575
     - 82.15
   * - ``tt_85_3v6_typ``
     - tt
     - 85
     - 3.6
     - typ
     - 1.181
     - 23.01
     - 18.57
     - 2.761
     - 3.933
     - 1.007
     - 82.76
   * - ``tt_85_3v6_wcs``
     - tt
     - 85
     - 3.6
     - wcs
     - 1.181
     - 23.73
     - 17.11
     - 2.755
     - 3.929
     - 1.165
     - 83.23
   * - ``tt_85_3v6_bcs``
     - tt
     - 85
     - 3.6
     - bcs
     - 1.181
     - 22.23
     - 20.31
     - 2.768
     - 3.938
     - 0.8565
     - 82.2
   * - ``ss_m20_3v0_typ``
     - ss
     - -20
     - 3.0
     - typ
     - 1.18
     - 24.31
     - 18.79
     - 2.189
     - 3.22
     - 0.9863
     - 82.92
   * - ``slow_cold``
     - ss
     - -20
     - 3.0
     - wcs
     - 1.18
     - 25.03
     - 17.32
     - 2.186
     - 3.218
     - 1.14
     - 83.38
   * - ``ss_m20_3v0_bcs``
     - ss
     - -20
     - 3.0
     - bcs
     - 1.18
     - 23.54
     - 20.53
     - 2.194
     - 3.223
     - 0.8398
     - 82.36
   * - ``ss_m20_3v3_typ``
     - ss
     - -20
     - 3.3
     - typ
     - 1.18
     - 24.35
     - 18.8
     - 2.177
     - 3.21
     - 0.9855
     - 82.93
   * - ``ss_m20_3v3_wcs``
     - ss
     - -20
     - 3.3
     - wcs
     - 1.18
     - 25.06
     - 17.33
     - 2.173
     - 3.208
     - 1.139
     - 83.39
   * - ``ss_m20_3v3_bcs``
     - ss
     - -20
     - 3.3
     - bcs
     - 1.18
     - 23.57
     - 20.54
     - 2.181
     - 3.213
     - 0.8391
     - 82.38
   * - ``ss_m20_3v6_typ``
     - ss
     - -20
     - 3.6
     - typ
     - 1.18
     - 24.38
     - 18.8
     - 2.167
     - 3.204
     - 0.9847
     - 83
   * - ``ss_m20_3v6_wcs``
     - ss
     - -20
     - 3.6
     - wcs
     - 1.18
     - 25.09
     - 17.34
     - 2.164
     - 3.202
     - 1.138
     - 83.46
   * - ``ss_m20_3v6_bcs``
     - ss
     - -20
     - 3.6
     - bcs
     - 1.18
     - 23.6
     - 20.55
     - 2.172
     - 3.207
     - 0.8384
     - 82.46
   * - ``ss_27_3v0_typ``
     - ss
     - 27
     - 3.0
     - typ
     - 1.18
     - 23.55
     - 18.68
     - 2.482
     - 3.61
     - 0.9961
     - 82.96
   * - ``ss_27_3v0_wcs``
     - ss
     - 27
     - 3.0
     - wcs
     - 1.18
     - 24.26
     - 17.22
     - 2.477
     - 3.607
     - 1.152
     - 83.42
   * - ``ss_27_3v0_bcs``
     - ss
     - 27
     - 3.0
     - bcs
     - 1.18
     - 22.77
     - 20.43
     - 2.487
     - 3.614
     - 0.8476
     - 82.41
   * - ``ss_27_3v3_typ``
     - ss
     - 27
     - 3.3
     - typ
     - 1.18
     - 23.61
     - 18.69
     - 2.463
     - 3.592
     - 0.9952
     - 82.93
   * - ``ss_27_3v3_wcs``
     - ss
     - 27
     - 3.3
     - wcs
     - 1.18
     - 24.32
     - 17.23
     - 2.458
     - 3.589
     - 1.151
     - 83.39
   * - ``ss_27_3v3_bcs``
     - ss
     - 27
     - 3.3
     - bcs
     - 1.18
     - 22.83
     - 20.44
     - 2.468
     - 3.596
     - 0.8468
     - 82.38
   * - ``ss_27_3v6_typ``
     - ss
     - 27
     - 3.6
     - typ
     - 1.18
     - 23.63
     - 18.7
     - 2.452
     - 3.585
     - 0.9943
     - 82.98
   * - ``ss_27_3v6_wcs``
     - ss
     - 27
     - 3.6
     - wcs
     - 1.18
     - 24.35
     - 17.24
     - 2.448
     - 3.582
     - 1.15
     - 83.44
   * - ``ss_27_3v6_bcs``
     - ss
     - 27
     - 3.6
     - bcs
     - 1.18
     - 22.85
     - 20.45
     - 2.458
     - 3.589
     - 0.8461
     - 82.44
   * - ``ss_85_3v0_typ``
     - ss
     - 85
     - 3.0
     - typ
     - 1.18
     - 22.66
     - 18.52
     - 2.843
     - 4.068
     - 1.012
     - 82.94
   * - ``slow``
     - ss
     - 85
     - 3.0
     - wcs
     - 1.18
     - 23.38
     - 17.06
     - 2.837
     - 4.064
     - 1.171
     - 83.4
   * - ``slow_mos_fast_passives``
     - ss
     - 85
     - 3.0
     - bcs
     - 1.18
     - 21.87
     - 20.26
     - 2.85
     - 4.073
     - 0.8606
     - 82.38
   * - ``ss_85_3v3_typ``
     - ss
     - 85
     - 3.3
     - typ
     - 1.18
     - 22.72
     - 18.53
     - 2.818
     - 4.043
     - 1.011
     - 82.85
   * - ``ss_85_3v3_wcs``
     - ss
     - 85
     - 3.3
     - wcs
     - 1.18
     - 23.44
     - 17.07
     - 2.812
     - 4.039
     - 1.169
     - 83.31
   * - ``ss_85_3v3_bcs``
     - ss
     - 85
     - 3.3
     - bcs
     - 1.18
     - 21.93
     - 20.27
     - 2.825
     - 4.048
     - 0.8596
     - 82.3
   * - ``ss_85_3v6_typ``
     - ss
     - 85
     - 3.6
     - typ
     - 1.18
     - 22.78
     - 18.54
     - 2.799
     - 4.025
     - 1.01
     - 82.88
   * - ``ss_85_3v6_wcs``
     - ss
     - 85
     - 3.6
     - wcs
     - 1.18
     - 23.5
     - 17.08
     - 2.793
     - 4.021
     - 1.168
     - 83.34
   * - ``ss_85_3v6_bcs``
     - ss
     - 85
     - 3.6
     - bcs
     - 1.18
     - 22
     - 20.28
     - 2.806
     - 4.03
     - 0.8587
     - 82.33
   * - ``ff_m20_3v0_typ``
     - ff
     - -20
     - 3.0
     - typ
     - 1.183
     - 24.68
     - 18.86
     - 2.119
     - 3.055
     - 0.9799
     - 82.63
   * - ``ff_m20_3v0_wcs``
     - ff
     - -20
     - 3.0
     - wcs
     - 1.183
     - 25.39
     - 17.39
     - 2.116
     - 3.053
     - 1.132
     - 83.11
   * - ``ff_m20_3v0_bcs``
     - ff
     - -20
     - 3.0
     - bcs
     - 1.183
     - 23.9
     - 20.61
     - 2.124
     - 3.058
     - 0.8344
     - 82.06
   * - ``ff_m20_3v3_typ``
     - ff
     - -20
     - 3.3
     - typ
     - 1.183
     - 24.7
     - 18.87
     - 2.11
     - 3.049
     - 0.979
     - 82.7
   * - ``ff_m20_3v3_wcs``
     - ff
     - -20
     - 3.3
     - wcs
     - 1.183
     - 25.41
     - 17.4
     - 2.107
     - 3.047
     - 1.131
     - 83.17
   * - ``ff_m20_3v3_bcs``
     - ff
     - -20
     - 3.3
     - bcs
     - 1.183
     - 23.92
     - 20.62
     - 2.114
     - 3.052
     - 0.8336
     - 82.13
   * - ``ff_m20_3v6_typ``
     - ff
     - -20
     - 3.6
     - typ
     - 1.183
     - 24.73
     - 18.87
     - 2.103
     - 3.046
     - 0.9782
     - 82.78
   * - ``fast_mos_slow_passives``
     - ff
     - -20
     - 3.6
     - wcs
     - 1.183
     - 25.44
     - 17.4
     - 2.1
     - 3.043
     - 1.13
     - 83.25
   * - ``fast``
     - ff
     - -20
     - 3.6
     - bcs
     - 1.183
     - 23.95
     - 20.63
     - 2.107
     - 3.048
     - 0.8329
     - 82.21
   * - ``ff_27_3v0_typ``
     - ff
     - 27
     - 3.0
     - typ
     - 1.183
     - 23.91
     - 18.74
     - 2.403
     - 3.427
     - 0.9906
     - 82.64
   * - ``ff_27_3v0_wcs``
     - ff
     - 27
     - 3.0
     - wcs
     - 1.183
     - 24.62
     - 17.28
     - 2.398
     - 3.424
     - 1.145
     - 83.12
   * - ``ff_27_3v0_bcs``
     - ff
     - 27
     - 3.0
     - bcs
     - 1.183
     - 23.12
     - 20.49
     - 2.408
     - 3.431
     - 0.8429
     - 82.07
   * - ``ff_27_3v3_typ``
     - ff
     - 27
     - 3.3
     - typ
     - 1.183
     - 23.94
     - 18.75
     - 2.39
     - 3.418
     - 0.9895
     - 82.68
   * - ``ff_27_3v3_wcs``
     - ff
     - 27
     - 3.3
     - wcs
     - 1.183
     - 24.65
     - 17.29
     - 2.386
     - 3.415
     - 1.144
     - 83.16
   * - ``ff_27_3v3_bcs``
     - ff
     - 27
     - 3.3
     - bcs
     - 1.183
     - 23.16
     - 20.5
     - 2.395
     - 3.421
     - 0.842
     - 82.11
   * - ``ff_27_3v6_typ``
     - ff
     - 27
     - 3.6
     - typ
     - 1.183
     - 23.96
     - 18.76
     - 2.379
     - 3.409
     - 0.9885
     - 82.75
   * - ``ff_27_3v6_wcs``
     - ff
     - 27
     - 3.6
     - wcs
     - 1.183
     - 24.68
     - 17.3
     - 2.375
     - 3.406
     - 1.143
     - 83.22
   * - ``ff_27_3v6_bcs``
     - ff
     - 27
     - 3.6
     - bcs
     - 1.183
     - 23.18
     - 20.51
     - 2.384
     - 3.413
     - 0.8411
     - 82.18
   * - ``ff_85_3v0_typ``
     - ff
     - 85
     - 3.0
     - typ
     - 1.183
     - 23.01
     - 18.55
     - 2.753
     - 3.867
     - 1.009
     - 82.58
   * - ``ff_85_3v0_wcs``
     - ff
     - 85
     - 3.0
     - wcs
     - 1.183
     - 23.73
     - 17.09
     - 2.748
     - 3.863
     - 1.167
     - 83.06
   * - ``fast_hot_low``
     - ff
     - 85
     - 3.0
     - bcs
     - 1.183
     - 22.22
     - 20.29
     - 2.76
     - 3.872
     - 0.858
     - 81.99
   * - ``ff_85_3v3_typ``
     - ff
     - 85
     - 3.3
     - typ
     - 1.183
     - 23.06
     - 18.57
     - 2.735
     - 3.851
     - 1.007
     - 82.59
   * - ``ff_85_3v3_wcs``
     - ff
     - 85
     - 3.3
     - wcs
     - 1.183
     - 23.77
     - 17.11
     - 2.73
     - 3.847
     - 1.165
     - 83.07
   * - ``ff_85_3v3_bcs``
     - ff
     - 85
     - 3.3
     - bcs
     - 1.183
     - 22.27
     - 20.31
     - 2.742
     - 3.856
     - 0.8565
     - 82.01
   * - ``ff_85_3v6_typ``
     - ff
     - 85
     - 3.6
     - typ
     - 1.183
     - 23.09
     - 18.58
     - 2.721
     - 3.839
     - 1.006
     - 82.64
   * - ``ff_85_3v6_wcs``
     - ff
     - 85
     - 3.6
     - wcs
     - 1.183
     - 23.81
     - 17.12
     - 2.716
     - 3.835
     - 1.163
     - 83.11
   * - ``ff_85_3v6_bcs``
     - ff
     - 85
     - 3.6
     - bcs
     - 1.183
     - 22.3
     - 20.33
     - 2.728
     - 3.844
     - 0.8553
     - 82.06
