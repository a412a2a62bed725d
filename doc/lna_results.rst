.. written by luzprim.results (python -m luzprim results); do not edit

The figures come from signoff run signoff/lna.toml (signoff 1.6c) on 2026-12-20 on the R/C-extracted layout, 7 corners and 40 mismatch samples a corner, with verdict SIGNOFF PASS.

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
     - 1.2033
     - mA
     - fast vdd=3.3
     - 1.1962
     - 1.2033
     - met
   * - differential gain at 1 MHz into 2 pF between the outputs
     - at least 20
     - 21.855
     - dB
     - slow_mos_fast_passives
     - 21.855
     - 25.431
     - met
   * - -3 dB bandwidth into 2 pF between the outputs
     - at least 15
     - 17.085
     - MHz
     - slow
     - 17.085
     - 20.651
     - met
   * - input-referred noise density at 1 MHz
     - at most 5
     - 2.8535
     - nV/rtHz
     - slow_mos_fast_passives
     - 2.098
     - 2.8535
     - met
   * - input-referred offset, |mean| + 3 sigma over 40 mismatch samples
     - at least -6, at most 6
     - 1.2093
     - mV
     - fast_mos_slow_passives, 3sigma of 40 samples
     - -1.0831
     - 1.2093
     - met
   * - phase margin of the common-mode feedback loop
     - at least 45
     - 80.111
     - deg
     - fast
     - 80.111
     - 82.113
     - met
   * - layout bounding box, 0.04 mm2
     - at most 40000
     - 30606
     - um2
     - the bounding box of lna
     - 30606
     - 30606
     - met
   * - input-referred noise density at 100 kHz
     - at most 15
     - 4.0777
     - nV/rtHz
     - slow_mos_fast_passives
     - 3.0414
     - 4.0777
     - met (stretch)
   * - CMRR at 1 MHz, every one of 40 mismatch samples
     - at least 60
     - 83.171
     - dB
     - tt sample 36
     - 83.171
     - 123.72
     - met (stretch)
   * - PSRR from vdd at 1 MHz, every one of 40 mismatch samples
     - at least 40
     - 78.965
     - dB
     - tt sample 36
     - 78.965
     - 123.06
     - met (stretch)
   * - largest gain deviation from the 1 MHz gain, 100 kHz to 10 MHz
     - at most 0.5
     - 1.1676
     - dB
     - slow
     - 0.8311
     - 1.1676
     - missed (stretch)
   * - output common mode within 10 mV of VOCM after a 10 us supply ramp
     - at most 10
     - 1.3185
     - mV
     - slow
     - 0.96947
     - 1.3185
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
     - 1.2
     - 1.196
     - 1.203
     - 1.199
     - 1.2
     - 1.196
     - 1.203
   * - gain
     - dB
     - 23.77
     - 23.36
     - 23.94
     - 25.01
     - 22.21
     - 21.86
     - 25.43
   * - bandwidth
     - MHz
     - 18.75
     - 17.09
     - 20.65
     - 17.34
     - 20.33
     - 20.28
     - 17.43
   * - noise_1m
     - nV/rtHz
     - 2.427
     - 2.84
     - 2.106
     - 2.188
     - 2.761
     - 2.853
     - 2.098
   * - offset
     - mV
     - 1.133
     - 1.059
     - 1.209
     - 1.058
     - 1.154
     - 1.059
     - 1.209
   * - cm_phase_margin
     - deg
     - 80.96
     - 82.11
     - 80.11
     - 81.9
     - 80.14
     - 80.87
     - 81.39
   * - noise_100k
     - nV/rtHz
     - 3.506
     - 4.068
     - 3.047
     - 3.22
     - 3.874
     - 4.078
     - 3.041
   * - cmrr
     - dB
     - 83.17 to 123.7
     -
     -
     -
     -
     -
     -
   * - psrr
     - dB
     - 78.96 to 123.1
     -
     -
     -
     -
     -
     -
   * - flatness
     - dB
     - 0.9898
     - 1.168
     - 0.8311
     - 1.137
     - 0.8553
     - 0.8585
     - 1.128
   * - startup_cm
     - mV
     - 1.078
     - 1.318
     - 0.9695
     - 0.9995
     - 1.252
     - 1.318
     - 0.9695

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
     - 1.2033
     - mA
     - 0.2967 (19.8 %)
   * - differential gain at 1 MHz into 2 pF between the outputs
     - at least 20
     - 21.855
     - dB
     - 1.855 (9.3 %)
   * - -3 dB bandwidth into 2 pF between the outputs
     - at least 15
     - 17.085
     - MHz
     - 2.085 (13.9 %)
   * - input-referred noise density at 1 MHz
     - at most 5
     - 2.8535
     - nV/rtHz
     - 2.147 (42.9 %)
   * - input-referred offset, |mean| + 3 sigma over 40 mismatch samples
     - at least -6, at most 6
     - 1.2093
     - mV
     - 4.791 (79.8 %)
   * - phase margin of the common-mode feedback loop
     - at least 45
     - 80.111
     - deg
     - 35.11 (78.0 %)
   * - layout bounding box, 0.04 mm2
     - at most 40000
     - 30606
     - um2
     - 9394 (23.5 %)
   * - input-referred noise density at 100 kHz
     - at most 15
     - 4.0777
     - nV/rtHz
     - 10.92 (72.8 %)
   * - CMRR at 1 MHz, every one of 40 mismatch samples
     - at least 60
     - 83.171
     - dB
     - 23.17 (38.6 %)
   * - PSRR from vdd at 1 MHz, every one of 40 mismatch samples
     - at least 40
     - 78.965
     - dB
     - 38.97 (97.4 %)
   * - largest gain deviation from the 1 MHz gain, 100 kHz to 10 MHz
     - at most 0.5
     - 1.1676
     - dB
     - -0.6676 (-133.5 %)
   * - output common mode within 10 mV of VOCM after a 10 us supply ramp
     - at most 10
     - 1.3185
     - mV
     - 8.681 (86.8 %)
