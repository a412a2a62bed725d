.. written by luzprim.results (python -m luzprim results); do not edit

The figures come from signoff run signoff/lna.toml (signoff 1.6c) on 2026-12-20 on the schematic, 7 corners and 40 mismatch samples a corner, with verdict SIGNOFF OPEN because the layout is not drawn.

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
     - 1.187
     - mA
     - fast vdd=3.3
     - 1.1839
     - 1.187
     - met on the schematic
   * - differential gain at 1 MHz into 2 pF between the outputs
     - at least 20
     - 21.453
     - dB
     - slow_mos_fast_passives
     - 21.453
     - 25.088
     - met on the schematic
   * - -3 dB bandwidth into 2 pF between the outputs
     - at least 15
     - 17.613
     - MHz
     - slow
     - 17.613
     - 21.547
     - met on the schematic
   * - input-referred noise density at 1 MHz
     - at most 5
     - 2.7167
     - nV/rtHz
     - slow_mos_fast_passives
     - 1.9693
     - 2.7167
     - met on the schematic
   * - input-referred offset, |mean| + 3 sigma over 40 mismatch samples
     - at least -6, at most 6
     - -1.1967
     - mV
     - fast, 3sigma of 40 samples
     - -1.1967
     - 0.88795
     - met on the schematic
   * - phase margin of the common-mode feedback loop
     - at least 45
     - 82.491
     - deg
     - fast_hot_low
     - 82.491
     - 83.856
     - met on the schematic
   * - layout bounding box, 0.04 mm2
     - at most 40000
     -
     - um2
     -
     -
     -
     - not measured
   * - input-referred noise density at 100 kHz
     - at most 15
     - 3.9797
     - nV/rtHz
     - slow_mos_fast_passives
     - 2.9541
     - 3.9797
     - met on the schematic (stretch)
   * - CMRR at 1 MHz, every one of 40 mismatch samples
     - at least 60
     - 81.891
     - dB
     - tt sample 21
     - 81.891
     - 121
     - met on the schematic (stretch)
   * - PSRR from vdd at 1 MHz, every one of 40 mismatch samples
     - at least 40
     - 78.481
     - dB
     - tt sample 21
     - 78.481
     - 122.23
     - met on the schematic (stretch)
   * - largest gain deviation from the 1 MHz gain, 100 kHz to 10 MHz
     - at most 0.5
     - 1.1066
     - dB
     - slow
     - 0.76897
     - 1.1066
     - missed on the schematic (stretch)
   * - output common mode within 10 mV of VOCM after a 10 us supply ramp
     - at most 10
     - 1.0617
     - mV
     - slow
     - 0.76686
     - 1.0617
     - met on the schematic
