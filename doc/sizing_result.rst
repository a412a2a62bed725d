.. written by luzprim.sizing.report (make sizing); do not edit

The figures below come from make sizing on 2026-12-20, on the tables in tables/.

.. list-table:: Sized parameter set
   :header-rows: 1

   * - Part
     - Size
     - Note
   * - Input pair
     - 68 units of 30 µm a side, L = 0.5 µm
     - 2040 µm a side
   * - Cascodes
     - 24 units of 30 µm, L = 0.5 µm
     - 
   * - Loads
     - 8 units of 10 µm, L = 2 µm
     - gm/ID of 4 at typical
   * - Sense resistors
     - 2 rppd units of 1 × 3.45 µm in series
     - 1913 Ω at typical
   * - Cc
     - 1.5 pF
     - the capacitor array cap_lna_cc
   * - Tail
     - 1 mA at the middle trim code
     - 1.22 mA at the highest, set by slow_mos_fast_passives
   * - Supply at the highest code
     - 1.404 mA
     - with the reference and bias branches

.. list-table:: Half circuit of the sized LNA at each corner, nominal bias
   :header-rows: 1

   * - Corner
     - gm1 (mS)
     - gm5 (mS)
     - R (Ω)
     - Gain (dB)
     - BW (MHz)
     - Flatness (dB)
     - Noise 1 MHz (nV/√Hz)
     - Noise 100 kHz (nV/√Hz)
   * - tt
     - 7.75
     - 2.05
     - 1913
     - 23.15
     - 19.0
     - 1.05
     - 2.37
     - 3.48
   * - slow
     - 6.73
     - 1.76
     - 2104
     - 22.75
     - 17.2
     - 1.25
     - 2.80
     - 4.07
   * - fast
     - 8.76
     - 2.32
     - 1730
     - 23.36
     - 21.0
     - 0.88
     - 2.03
     - 2.99
   * - slow_cold
     - 8.44
     - 2.19
     - 2082
     - 24.60
     - 17.4
     - 1.22
     - 2.09
     - 3.15
   * - fast_hot_low
     - 6.95
     - 1.87
     - 1746
     - 21.45
     - 20.8
     - 0.90
     - 2.74
     - 3.90
   * - slow_mos_fast_passives
     - 6.73
     - 1.76
     - 1746
     - 21.16
     - 20.6
     - 0.91
     - 2.82
     - 4.08
   * - fast_mos_slow_passives
     - 8.76
     - 2.32
     - 2082
     - 24.92
     - 17.5
     - 1.21
     - 2.02
     - 2.99

.. list-table:: Margins of the binding rows at their worst corner
   :header-rows: 1

   * - Row
     - Margin
     - Worst corner
   * - gain
     - 1.16 dB
     - slow_mos_fast_passives
   * - bandwidth
     - 1.17 dB
     - slow
   * - noise_1m
     - 4.99 dB
     - slow_mos_fast_passives
   * - supply_current
     - 0.096 mA
     - highest trim code
   * - area
     - 17135 µm²
     - rough estimate from the pair cells

.. list-table:: Input widths tried, each with R set for equal gain and bandwidth margins
   :header-rows: 1

   * - Input W a side (µm)
     - R (Ω)
     - Gain margin (dB)
     - BW margin (dB)
     - Noise margin (dB)
     - Area estimate (µm²)
     - 
   * - 1080
     - 2149
     - 0.50
     - 0.52
     - 3.75
     - 18223
     - 
   * - 1560
     - 2015
     - 0.94
     - 0.95
     - 4.50
     - 20544
     - 
   * - 2040
     - 1913
     - 1.16
     - 1.17
     - 4.99
     - 22865
     - chosen
   * - 2520
     - 1846
     - 1.33
     - 1.37
     - 5.34
     - 25187
     - 
   * - 3000
     - 1795
     - 1.46
     - 1.50
     - 5.61
     - 27508
     - 
   * - 3480
     - 1743
     - 1.51
     - 1.53
     - 5.82
     - 29829
     - 
   * - 3960
     - 1707
     - 1.57
     - 1.60
     - 6.00
     - 32151
     - 
   * - 4440
     - 1676
     - 1.61
     - 1.65
     - 6.14
     - 34472
     - 
   * - 5040
     - 1635
     - 1.61
     - 1.66
     - 6.29
     - 37373
     - 
   * - 5520
     - 1615
     - 1.65
     - 1.67
     - 6.40
     - 39695
     - 
   * - 6000
     - 1584
     - 1.60
     - 1.64
     - 6.48
     - 42016
     - 

.. list-table:: Flatness attempts: R set so the worst corner reaches 28.47 MHz
   :header-rows: 1

   * - Attempt
     - Input W a side (µm)
     - R (Ω)
     - Worst BW (MHz)
     - Worst gain (dB)
     - at
     - Area estimate (µm²)
   * - 1
     - 4440
     - 1065
     - 28.6
     - 17.74
     - slow_mos_fast_passives
     - 34472
   * - 2
     - 5040
     - 1039
     - 28.6
     - 17.75
     - slow_mos_fast_passives
     - 37373
   * - 3
     - 5520
     - 1029
     - 28.5
     - 17.80
     - slow_mos_fast_passives
     - 39695

.. list-table:: Sizing against ngspice on the half circuit
   :header-rows: 1

   * - Corner
     - Figure
     - Sizing
     - ngspice
     - Difference
   * - tt
     - gm1 (mS)
     - 7.75
     - 7.95
     - +2.6 %
   * - tt
     - gm5 (mS)
     - 2.05
     - 2.05
     - -0.1 %
   * - tt
     - gain (dB)
     - 23.2
     - 23.4
     - +0.20 dB
   * - tt
     - bandwidth (MHz)
     - 19
     - 19.1
     - +0.7 %
   * - tt
     - noise at 1 MHz (nV/√Hz)
     - 2.37
     - 2.3
     - -3.1 %
   * - slow_mos_fast_passives
     - gm1 (mS)
     - 6.73
     - 6.97
     - +3.5 %
   * - slow_mos_fast_passives
     - gm5 (mS)
     - 1.76
     - 1.76
     - -0.1 %
   * - slow_mos_fast_passives
     - gain (dB)
     - 21.2
     - 21.4
     - +0.29 dB
   * - slow_mos_fast_passives
     - bandwidth (MHz)
     - 20.6
     - 20.7
     - +0.4 %
   * - slow_mos_fast_passives
     - noise at 1 MHz (nV/√Hz)
     - 2.82
     - 2.71
     - -3.8 %
   * - slow
     - gm1 (mS)
     - 6.73
     - 6.97
     - +3.5 %
   * - slow
     - gm5 (mS)
     - 1.76
     - 1.76
     - -0.1 %
   * - slow
     - gain (dB)
     - 22.7
     - 23
     - +0.29 dB
   * - slow
     - bandwidth (MHz)
     - 17.2
     - 17.3
     - +0.6 %
   * - slow
     - noise at 1 MHz (nV/√Hz)
     - 2.8
     - 2.69
     - -3.8 %
