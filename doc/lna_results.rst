.. written by luzprim.results (python -m luzprim results); do not edit

The figures come from signoff run signoff/lna.toml --only drc,lvs,pex,spec (signoff 1.6c) on 2026-12-21 on the R/C-extracted layout, 7 corners and 40 mismatch samples a corner, on two cores in 14 minutes, with verdict SIGNOFF PARTIAL, since the faults, the lock and the rebuilt views were left out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - current from vdd plus the ibias reference, at 3.3 V
     - at most 1.5
     - 1.1829
     - mA
     - fast_hot_low vdd=3.3
     - 1.18
     - 1.1829
     - met
   * - differential gain at 1 MHz into 2 pF between the outputs
     - at least 20
     - 21.872
     - dB
     - slow_mos_fast_passives
     - 21.872
     - 25.423
     - met
   * - -3 dB bandwidth into 2 pF between the outputs
     - at least 15
     - 17.061
     - MHz
     - slow
     - 17.061
     - 20.626
     - met
   * - input-referred noise density at 1 MHz
     - at most 5
     - 2.8504
     - nV/rtHz
     - slow_mos_fast_passives
     - 2.0996
     - 2.8504
     - met
   * - input-referred offset, |mean| + 3 sigma over 40 mismatch samples
     - at least -6, at most 6
     - 1.2112
     - mV
     - fast_mos_slow_passives, 3sigma of 40 samples
     - -1.0846
     - 1.2112
     - met
   * - phase margin of the common-mode feedback loop
     - at least 45
     - 81.993
     - deg
     - fast_hot_low
     - 81.993
     - 83.399
     - met
   * - layout bounding box, 0.04 mm2
     - at most 40000
     - 31520
     - um2
     - the bounding box of lna
     - 31520
     - 31520
     - met
   * - input-referred noise density at 100 kHz
     - at most 15
     - 4.0735
     - nV/rtHz
     - slow_mos_fast_passives
     - 3.0432
     - 4.0735
     - met (stretch)
   * - CMRR at 1 MHz, every one of 40 mismatch samples
     - at least 60
     - 82.976
     - dB
     - tt sample 36
     - 82.976
     - 120.98
     - met (stretch)
   * - PSRR from vdd at 1 MHz, every one of 40 mismatch samples
     - at least 40
     - 78.984
     - dB
     - tt sample 36
     - 78.984
     - 120.65
     - met (stretch)
   * - largest gain deviation from the 1 MHz gain, 100 kHz to 10 MHz
     - at most 0.5
     - 1.1706
     - dB
     - slow
     - 0.83292
     - 1.1706
     - missed (stretch)
   * - output common mode within 10 mV of VOCM after a 10 us supply ramp
     - at most 10
     - 1.1243
     - mV
     - slow
     - 0.8299
     - 1.1243
     - met
   * - drop from the vdd pin to any MOS source
     - at most 5
     - 1.8892
     - mV
     - fast
     - 1.8771
     - 1.8892
     - met
   * - drop from the vss pin to any MOS source
     - at most 5
     - 2.6179
     - mV
     - fast
     - 2.5937
     - 2.6179
     - met

Each row at each corner. An offset is |mean| + 3 sigma of its samples, and a row run on
mismatch samples at one corner gives their least and greatest.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - supply_current
     - mA
     - 1.181
     - 1.18
     - 1.183
     - 1.18
     - 1.183
     - 1.18
     - 1.183
   * - gain
     - dB
     - 23.77
     - 23.38
     - 23.94
     - 25.03
     - 22.22
     - 21.87
     - 25.42
   * - bandwidth
     - MHz
     - 18.73
     - 17.06
     - 20.63
     - 17.32
     - 20.29
     - 20.26
     - 17.4
   * - noise_1m
     - nV/rtHz
     - 2.426
     - 2.837
     - 2.107
     - 2.186
     - 2.76
     - 2.85
     - 2.1
   * - offset
     - mV
     - 1.133
     - 1.06
     - 1.211
     - 1.059
     - 1.155
     - 1.06
     - 1.211
   * - cm_phase_margin
     - deg
     - 82.8
     - 83.4
     - 82.22
     - 83.38
     - 81.99
     - 82.38
     - 83.25
   * - noise_100k
     - nV/rtHz
     - 3.504
     - 4.064
     - 3.048
     - 3.218
     - 3.872
     - 4.073
     - 3.043
   * - cmrr
     - dB
     - 82.98 to 121
     -
     -
     -
     -
     -
     -
   * - psrr
     - dB
     - 78.98 to 120.6
     -
     -
     -
     -
     -
     -
   * - flatness
     - dB
     - 0.9921
     - 1.171
     - 0.8329
     - 1.14
     - 0.858
     - 0.8606
     - 1.13
   * - startup_cm
     - mV
     - 0.9413
     - 1.124
     - 0.8299
     - 0.8305
     - 1.101
     - 1.124
     - 0.8299
   * - supply_drop_vdd
     - mV
     - 1.884
     - 1.878
     - 1.889
     - 1.877
     - 1.883
     - 1.878
     - 1.889
   * - supply_drop_vss
     - mV
     - 2.603
     - 2.595
     - 2.618
     - 2.594
     - 2.602
     - 2.595
     - 2.618

Margins of the worst figure to each limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Margin
   * - current from vdd plus the ibias reference, at 3.3 V
     - at most 1.5
     - 1.1829
     - mA
     - 0.3171 (21.1 %)
   * - differential gain at 1 MHz into 2 pF between the outputs
     - at least 20
     - 21.872
     - dB
     - 1.872 (9.4 %)
   * - -3 dB bandwidth into 2 pF between the outputs
     - at least 15
     - 17.061
     - MHz
     - 2.061 (13.7 %)
   * - input-referred noise density at 1 MHz
     - at most 5
     - 2.8504
     - nV/rtHz
     - 2.15 (43.0 %)
   * - input-referred offset, |mean| + 3 sigma over 40 mismatch samples
     - at least -6, at most 6
     - 1.2112
     - mV
     - 4.789 (79.8 %)
   * - phase margin of the common-mode feedback loop
     - at least 45
     - 81.993
     - deg
     - 36.99 (82.2 %)
   * - layout bounding box, 0.04 mm2
     - at most 40000
     - 31520
     - um2
     - 8480 (21.2 %)
   * - input-referred noise density at 100 kHz
     - at most 15
     - 4.0735
     - nV/rtHz
     - 10.93 (72.8 %)
   * - CMRR at 1 MHz, every one of 40 mismatch samples
     - at least 60
     - 82.976
     - dB
     - 22.98 (38.3 %)
   * - PSRR from vdd at 1 MHz, every one of 40 mismatch samples
     - at least 40
     - 78.984
     - dB
     - 38.98 (97.5 %)
   * - largest gain deviation from the 1 MHz gain, 100 kHz to 10 MHz
     - at most 0.5
     - 1.1706
     - dB
     - -0.6706 (-134.1 %)
   * - output common mode within 10 mV of VOCM after a 10 us supply ramp
     - at most 10
     - 1.1243
     - mV
     - 8.876 (88.8 %)
   * - drop from the vdd pin to any MOS source
     - at most 5
     - 1.8892
     - mV
     - 3.111 (62.2 %)
   * - drop from the vss pin to any MOS source
     - at most 5
     - 2.6179
     - mV
     - 2.382 (47.6 %)
