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

About 1.3 s of a clean offset run is ngspice reading the deck, mostly the kit's mismatch model, which puts a model card of its own in each of the 341 MOS devices, and no deck can cut it. A faulted run takes two windows and so two operating points from the nodeset. Each costs about as much as 15 points of a sweep, which takes its points from the one before, so the faulted run gains little. signoff runs a planted fault's rows with one job (``-j 1``), so the 280 runs of the offset row on the faulted LNA follow one another on one core while the other core stands idle, and they now take more than half of the LNA's sign-off. With the wider supply routes, the ``supply`` bench and the ``tail_strap_removed`` fault merged, the same command took 1237 s on 2026-12-21 (``spec`` 497 s, ``faults`` 738 s, of which the faulted offset row took 708 s).
