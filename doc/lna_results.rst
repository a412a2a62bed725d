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

Offset and startup benches against their former decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``offset`` bench's window search replaced a 41-point sweep, and the ``startup`` bench's 20 µs run with KLU replaced a 60 µs run with the sparse solver. Each new deck was compared with the deck it replaced on the extracted LNA, run by run, since the seeds are fixed. The former figures come from ``taskset -c 0,1 signoff run signoff/lna.toml`` on a checkout of the project with the former decks, and the new ones from the same command with the new decks, both on 2026-12-21 with no other work on those two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Largest difference
     - Bar
   * - offset at ``tt``
     - 40
     - 0.00085 mV
     - 0.01 mV
   * - offset at ``slow``
     - 40
     - 0.00074 mV
     - 0.01 mV
   * - offset at all 7 corners
     - 280
     - 0.00085 mV
     - 0.01 mV
   * - offset with ``input_w_halved`` at ``tt``
     - 40
     - 0.0000055 mV
     - 0.1 mV
   * - offset with ``input_w_halved`` at all 7 corners
     - 280
     - 0.0000061 mV
     - 0.1 mV
   * - ``startup`` at all 7 corners
     - 7
     - 0.0093 %
     - 1 %

Every row and fault was judged as before. The same rows were met and the flatness row missed, the worst offset moved from 1.2093 to 1.2091 mV, the worst startup figure stayed at 1.3185 mV, the same four fault entries were caught, and ``load_drain_short_gain`` stayed open. On the schematic ``tests/test_lna.py`` gave the offsets of search and sweep within 0.00079 mV at ``tt`` and 0.00047 mV at ``slow`` over 40 samples each, and the startup figures within 0.003 % at every corner (``pytest tests/test_lna.py -k former`` on 2026-12-21).

The startup figure at each corner, in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - 60 µs, sparse
     - 20 µs, KLU
   * - ``tt``
     - 1.07761
     - 1.07760
   * - ``slow``
     - 1.31849
     - 1.31849
   * - ``fast``
     - 0.96949
     - 0.96947
   * - ``slow_cold``
     - 0.99954
     - 0.99954
   * - ``fast_hot_low``
     - 1.25209
     - 1.25209
   * - ``slow_mos_fast_passives``
     - 1.31849
     - 1.31850
   * - ``fast_mos_slow_passives``
     - 0.96949
     - 0.96958

The cost of a run comes from the decks of these two sign-off runs, rerun alone in ngspice on one core (the offset's at ``tt``, sample 1). The wall times of the rows and checks are those of the two sign-off runs on 2 cores.

.. list-table::
   :header-rows: 1

   * - Work
     - Former
     - New
   * - clean offset run, Newton iterations
     - 97
     - 21
   * - clean offset run, seconds
     - 2.67
     - 1.77
   * - offset run with ``input_w_halved``, Newton iterations
     - 98
     - 46
   * - offset run with ``input_w_halved``, seconds
     - 2.58
     - 2.36
   * - startup run, seconds, mean of the 7 corners
     - 68.2
     - 11.5
   * - offset row, 280 runs
     - 337 s
     - 235 s
   * - offset row with ``input_w_halved``, 280 runs
     - 716 s
     - 630 s
   * - startup row, 7 runs
     - 265 s
     - 46 s
   * - checks ``lock``, ``drc``, ``lvs``, ``pex``
     - 56 s
     - 53 s
   * - check ``spec``
     - 750 s
     - 428 s
   * - check ``faults``
     - 737 s
     - 650 s
   * - whole sign-off
     - 1488 s
     - 1080 s

About 1.3 s of a clean offset run is ngspice reading the deck, mostly the kit's mismatch model, which puts a model card of its own in each of the 341 MOS devices, and no deck can cut it. A faulted run takes two windows and so two operating points from the nodeset. Each costs about as much as 15 points of a sweep, which takes its points from the one before, so the faulted run gains little. signoff runs a planted fault's rows with one job (``-j 1``), so the 280 runs of the offset row on the faulted LNA follow one another on one core while the other core stands idle, and they now take more than half of the LNA's sign-off.
