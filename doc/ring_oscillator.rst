Ring-oscillator process probe
=============================

The probe is the monitor's reading of the MOS corner. It is a ring of 21 inverting HV CMOS stages, a two-input NAND and 20 inverters, whose frequency follows the drive strength of the devices. The NAND closes the ring through its second input, ``en``. With ``en`` high the ring runs, and a two-stage buffer drives ``probe`` into 50 fF. With ``en`` low the NAND holds the first node high, every node of the ring rests at a rail, and the probe draws no current beyond leakage. The receiver counts ``probe`` against its sample clock and reads it together with ``vptat`` and the supply.

``blocks/ring_oscillator/ring_oscillator.py`` builds the stage list from ``blocks/ring_oscillator/params.toml`` and writes ``views/ring_oscillator.spice`` (one flat subcircuit with a device for every drawn finger), ``views/ring_oscillator.sym`` and ``views/ring_oscillator.sch``. ``blocks/ring_oscillator/layout.py`` draws ``build/gds/ring_oscillator.gds``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``en``
     - input
     - high runs the probe, low stops it with no supply current
   * - ``probe``
     - output
     - square wave at the probe frequency, buffered for 50 fF
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - supply
     - ground and substrate

Circuit
-------

Every device is a single finger of ``sg13_hv_nmos`` (W = 0.5 µm) or ``sg13_hv_pmos`` (W = 1 µm), all at L = 1.5 µm. The nodes of the ring are ``ring_1`` to ``ring_21``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
     - Devices
   * - ``nand``
     - ``ring_21`` on the series NMOS at ``vss``, ``en`` on the one at the output
     - ``ring_1``
     - two NMOS in series, two PMOS in parallel
   * - ``inverter_2`` to ``inverter_21``
     - ``ring_1`` to ``ring_20``
     - ``ring_2`` to ``ring_21``
     - one NMOS, one PMOS
   * - ``buffer_1``
     - ``ring_21``
     - ``buffer_1``
     - one NMOS, one PMOS
   * - ``buffer_2``
     - ``buffer_1``
     - ``probe``
     - two NMOS, two PMOS in parallel

The PMOS is twice as wide as the NMOS, which leaves it about 40 % weaker (57 against 95 µA at full gate drive at typical), so the falling and rising delays of a stage differ (0.40 and 0.51 ns at typical). In a ring each node sees both delays in turn, and the buffer's own asymmetry is small against the 20 ns period, so the duty cycle stays within 49 to 50 % at every corner. The buffer takes the last node of the ring, which then carries two gates, and its second stage has two fingers for the 50 fF.

Sizing
------

A ring's running current follows W/L and not the number of stages, and its frequency falls about as 1/(N·L²). The plan asked for a long L to gain process sensitivity. A sweep on the schematic says the opposite for these devices. We ran a probe deck of a ring of this kind (a NAND, inverters and a two-stage buffer into 50 fF), written for that sweep and not kept in the project, at 27 C with typical MOS at 3.0, 3.3 and 3.6 V and with slow and fast MOS at 3.3 V, on 2026-12-21. The stage count was chosen at each L to keep the ring within the frequency row, and the spreads are over the frequency at typical and 3.3 V.

.. list-table::
   :header-rows: 1

   * - L (µm)
     - Stages
     - W NMOS, PMOS (µm)
     - Typical, 3.3 V (MHz)
     - Slow to fast MOS
     - 3.0 to 3.6 V
     - Process over supply
   * - 0.7
     - 61
     - 0.3, 0.6
     - 62.5
     - 21.7 %
     - 19.9 %
     - 1.09
   * - 1.0
     - 37
     - 0.3, 0.6
     - 58.0
     - 15.0 %
     - 17.0 %
     - 0.88
   * - 1.5
     - 21
     - 0.3, 0.6
     - 50.1
     - 12.5 %
     - 17.6 %
     - 0.71
   * - 2
     - 11
     - 0.5, 1.0
     - 52.7
     - 11.3 %
     - 18.4 %
     - 0.61
   * - 3
     - 7
     - 0.5, 1.0
     - 35.8
     - 10.5 %
     - 19.1 %
     - 0.55
   * - 5
     - 5
     - 0.5, 1.0
     - 17.2
     - 9.9 %
     - 19.7 %
     - 0.50

A short L leaves the devices closer to velocity saturation, where the current grows about linearly with the gate overdrive. Then a threshold shift moves the current by as much as before, while a higher supply adds little current beyond the charge it must move, so the process spread grows against the supply spread. At long L the current grows with the square of the overdrive and the supply wins. The cost of a short L is the stage count. With L = 0.7 µm the ring needs 61 stages and one transient on the schematic took 28 s of a core against 4 s at L = 1.5 µm (600 ns, 0.2 ns steps). That would put the block's sign-off far beyond its 2 minutes, so we took L = 1.5 µm and 21 stages, where the process spread is still 0.71 of the supply spread. The widths were then raised to 0.5 and 1 µm, so the extracted wiring loads the nodes less against the gates.

Figures
-------

The figures below are from ``signoff run signoff/ring_oscillator.toml`` on the R/C-extracted layout, and from ``signoff sim signoff/ring_oscillator.toml osc --schematic`` and ``off --schematic`` on the schematic, both on 2026-12-21. The supply current is the row's own run at 3.6 V at each corner's MOS and temperature.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Worst corner after extraction
   * - frequency
     - 10 to 100 MHz
     - 34.96 to 66.55 MHz
     - 28.48 to 55.60 MHz
     - ``slow``
   * - swing over vdd
     - at least 90 %
     - 104.5 to 105.3 %
     - 103.9 to 104.7 %
     - ``fast``
   * - duty cycle
     - 40 to 60 %
     - 49.28 to 49.72 %
     - 49.09 to 49.54 %
     - ``slow_cold``
   * - time from ``en`` to the first full-swing period
     - at most 200 ns
     - 31.3 to 59.6 ns
     - 37.4 to 72.9 ns
     - ``slow``
   * - supply current at 3.6 V
     - at most 200 µA
     - 54.2 to 92.2 µA
     - 53.3 to 91.1 µA
     - ``fast``
   * - supply current with ``en`` low at 3.6 V
     - at most 100 nA
     - 0.0001 to 0.149 nA
     - 0.0001 to 0.069 nA
     - ``fast_hot_low``
   * - area
     - at most 3000 µm²
     -
     - 968.1 µm²
     -

The swing is over 100 % because the output overshoots both rails by about 60 mV, through the buffer's gate-drain capacitance, on every edge. Extraction adds the wiring of each node and lowers the frequency by 17 to 19 %. At typical after extraction the probe runs at 40.6 MHz.

The frequency at typical is compared with a hand calculation in ``tests/test_ring_oscillator.py``. One stage charges the gates of the next, C = 7.31 fF at mid-supply (``cgg`` of one NMOS and one PMOS at 1.65 V), through half the supply, with the full-gate current of its PMOS (57.4 µA) and discharges them with that of its NMOS (94.7 µA). That gives stage delays of 0.127 and 0.210 ns and f = 1/(21 × 0.337 ns) = 141 MHz. The schematic runs at 49.2 MHz, 0.35 of it. The measured stage delays at ``ring_10`` to ``ring_12`` are 0.395 ns falling and 0.512 ns rising, about three times the step-input estimate, because each stage's input ramps as slowly as its output and the device that is turning off still takes part of the current for much of the edge. The same test holds the period to 21 times the sum of the two measured delays within 10 % (20.3 ns against 19.0 ns, the NAND and the doubly loaded last node making up the rest), and the hand calculation to a band of 0.25 to 0.5 around the measured 0.35. Either check catches a period read over half or twice its length.

Benches
-------

Both benches ramp the supply in 5 ns with ``en`` low, so the ring starts from its one rest state.

The ``osc`` bench raises ``en`` at 15 ns and runs a transient to 250 ns with a largest step of 0.2 ns. It finds the rising crossings of ``probe`` at vdd/2 after ``en``, each interpolated between its two points, and counts them on the samples. The frequency is taken over the last four periods, or as many as the transient holds. The duty cycle is the time above vdd/2 from each rising crossing to the next falling one over the same periods, the swing is the highest minus the lowest level over them, and the supply current is the average over them. The start time runs from ``en`` crossing vdd/2 to the end of the first period whose swing reaches 90 % of vdd. At the slowest corner after extraction (28.5 MHz) the first full-swing period ends 88 ns into the transient and the fourth after it at 229 ns, so the transient holds the start and four periods there. When the bench sees fewer than two rising crossings it prints ``f_mhz = 0``, a swing and a duty cycle of 0, a start time of 1000 ns and a supply current of 1000 µA, so a ring that does not run fails every row rather than voiding the run.

The step was chosen on the schematic at ``slow`` against a run at 0.05 ns. A largest step of 0.5 ns read the frequency 2.7 % low, 0.2 ns read it 0.6 % low and 0.1 ns 0.13 % low, at 2.9, 4.6 and 9.1 s of a core for a 300 ns transient. The control script first walked the samples in a loop, which took as long as the transient itself, and now counts the crossings with vector operations and reads each one with ``meas``.

The ``off`` bench holds ``en`` low and reads the supply current at the end of a 100 ns transient with Gear integration. An operating point at the full supply did not converge on the schematic at three corners, and with the trapezoidal rule the capacitors' currents left a few pA of either sign at the end. On the extracted layout at ``tt`` and ``fast_hot_low`` an operating point gave 0.0016 and 0.0686 nA, against 0.0018 and 0.0687 nA from the transient.

Bench arithmetic
~~~~~~~~~~~~~~~~

``tests/test_ring_oscillator.py`` runs both benches on a stand-in (``tests/cases/ring_oscillator_standin.spice``) whose output is a trapezoid wave of known period, width, edges, levels and first edge, with a constant supply current. The osc bench must read the frequency, duty cycle, swing, start time and current to 0.1 %. It must read a figure just past each limit as that figure (9.9 and 100.1 MHz, a duty of 39.9 and 60.1 %, a swing of 89.9 %, a start of 200.5 ns, 200.5 µA), and it must fail every row for a flat output, for a first edge after the end of the transient and for one lone edge. With a swing that grows from half to full, the start is the first full period, and with one that shrinks it is the first period. The off bench must read 50 nA and 100.5 nA.

Layout
------

The stages are drawn by ``stage_rows`` (``luzprim/primitives/stage_rows.py``), the library's form for CMOS stages. It places the NMOS fingers in one row and the PMOS fingers in a row above, each row between a tie row below and above and a tie column at each end, as in every MOS primitive. Each stage is one diffusion island in each row with the supply stripe on its left, and its fingers take the same columns in both rows. A Metal2 vertical joins each column's two gate contacts, which sit above the NMOS finger and below the PMOS finger. Each drain stripe rises or falls on Metal2 to its net's Metal3 bridge in the band between the rows, and the bridges are packed onto as few levels as keep their vias apart. The supply stripes run on Metal1 to the outer tie rows, the substrate ties on ``vss`` and the n-well ties on ``vdd``. ``ring_21`` runs back to the NAND on a bridge of its own across the whole row.

The stage rows are 62.1 µm by 9.7 µm. ``blocks/ring_oscillator/layout.py`` puts a substrate ring on ``vss`` around them at its least spacing, and an n-well ring on ``vdd`` 0.7 µm outside it, each 0.5 µm wide. Both rings are listed in ``blocks/ring_oscillator/rings.toml`` and pass ``make check-rings``. ``en`` leaves on the left and ``probe`` on the right on Metal3 over both rings, ``vss`` is labelled on the substrate ring and ``vdd`` on the n-well ring, which Metal2 straps join to the n-well tie row every 10 µm. The block is 68.6 µm by 14.1 µm, 968 µm².

Process study
-------------

We ran the ``osc`` and ``off`` benches at all 81 crossings of the specification's ranges on the extracted layout with ``make crossings BLOCK=ring_oscillator`` (6.3 minutes on 4 cores, 2026-12-21), which wrote ``doc/ring_oscillator_crossings.rst``, and the ``osc`` bench at the same crossings on the schematic with ``signoff sim build/ring_oscillator_crossings/ring_oscillator_crossings.toml osc --schematic`` (2.9 minutes on 4 cores, the same day). Every row holds at every crossing on both. The passive corners do not move any figure, because the probe holds no ``rppd`` or MIM and its extracted wiring is the same at every passive corner, so the tables give the typical passives only.

Frequency in MHz after extraction:

.. list-table::
   :header-rows: 1

   * - Temperature
     - MOS
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - -20 C
     - ss, tt, ff
     - 40.14, 43.38, 46.54
     - 44.39, 47.90, 51.31
     - 48.16, 52.00, 55.60
   * - 27 C
     - ss, tt, ff
     - 34.07, 36.73, 39.37
     - 37.72, 40.62, 43.47
     - 41.02, 44.19, 47.22
   * - 85 C
     - ss, tt, ff
     - 28.48, 30.61, 32.75
     - 31.51, 33.85, 36.16
     - 34.32, 36.85, 39.33

Frequency in MHz on the schematic:

.. list-table::
   :header-rows: 1

   * - Temperature
     - MOS
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - -20 C
     - ss, tt, ff
     - 49.34, 52.76, 56.19
     - 54.31, 58.00, 61.48
     - 58.66, 62.75, 66.55
   * - 27 C
     - ss, tt, ff
     - 41.87, 44.65, 47.38
     - 46.14, 49.22, 52.10
     - 50.01, 53.35, 56.26
   * - 85 C
     - ss, tt, ff
     - 34.96, 37.20, 39.39
     - 38.55, 40.99, 43.35
     - 41.84, 44.50, 47.01

The temperature moves the frequency most. From -20 to 85 C it falls by 34 to 35 % at every MOS corner and supply, about 0.33 % per kelvin, faster near -20 C than near 85 C. The supply comes next. From 3.0 to 3.6 V the frequency rises by 17.7 to 18.5 % after extraction (16.9 to 17.9 % on the schematic), about 31 % per volt. The MOS corner moves it least. In every cell of one temperature and one supply, ss lies 6.9 to 7.5 % below tt and ff 6.7 to 7.3 % above it after extraction (5.5 to 6.5 % either way on the schematic). So the process spread, ff less ss over tt, is 13.6 to 14.8 % after extraction and 11.6 to 13.0 % on the schematic. At 27 C and 3.3 V it is 14.2 % against a supply spread of 18.4 %, a ratio of 0.77 (0.68 on the schematic). The supply still moves the probe 1.3 times as much as the MOS corner does, about what the review's ring at L = 1 µm gave, and the temperature moves it 2.4 times as much.

For the trim table this means the frequency sorts the MOS corners only once the temperature and the supply are known. Within one cell the ordering ss, tt, ff never fails, and a threshold halfway between two corners lies about 3.5 % from tt. A chip at ss or ff then stays on its side of the threshold only while the error in the frequency expected from the other two readings is below about 3.5 %, which is about 11 K of temperature or 0.11 V of supply, or a share of each. The table cannot use the three supplies of the specification as its supply bands, because one band from 3.0 to 3.3 V moves the frequency by 9 %, more than the distance between two corners. It needs supply bands of about 0.1 V and temperature bands of about 20 K, or thresholds that follow a fitted frequency against ``vptat`` and the supply. At 3.1 mV/K that asks the receiver to read ``vptat`` to about 30 mV and the divided supply to about 0.1 V. The study samples only three temperatures and three supplies, and the frequency bends with temperature, so a table built on it should be checked between the crossings, and a chip between two corners sits between their frequencies and needs the same margin.

The datasheet (``datasheets/ring_oscillator.md``, from ``make datasheet BLOCK=ring_oscillator``) plots the frequency on the schematic from -20 to 85 C at typical, slow and fast MOS, each at 3.0, 3.3 and 3.6 V. In it the slow corner at 3.6 V runs above the typical corner at 3.3 V and the fast corner at 3.0 V at every temperature, which is the confusion that the supply reading must resolve.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``stage_shorted``
     - a Metal2 box from the gate vertical of ``inverter_11`` to its drain vertical, in layout and netlist (built with ``make views``)
     - ``spec:frequency``
   * - ``stage_shorted_layout``
     - the same box in the layout alone
     - ``lvs``

With its input on its output, ``inverter_11`` sits at its switching point and the ring stops, so the osc bench prints ``f_mhz = 0``. Both faults were caught in the sign-off run named below.

Sign-off time
-------------

``taskset -c 2,3 signoff run signoff/ring_oscillator.toml`` on 2026-12-21 ended ``SIGNOFF PASS`` after 144 s of wall time on 2 cores, while the primitives' sign-off ran on two other cores of the same machine. The checks ran partly side by side, and signoff reported these times for them.

.. list-table::
   :header-rows: 1

   * - Check
     - Time
   * - DRC
     - 42 s
   * - LVS
     - 2 s
   * - extraction
     - 7 s
   * - specification, 21 runs
     - 100 s
   * - the two faults, with their builds, extraction and 7 runs
     - 42 s

In a clean-clone run of ``.ci/run`` with an empty HOME on 2 cores (``taskset -c 4,5``) the same day, the probe's sign-off ended 90 s after the PTAT core's, by the times of their output files, and signoff reported DRC 23 s, LVS 1 s, extraction 4 s, the specification 55 s and the faults 34 s. The whole CI run took 2120 s. A second such run on cores 2 and 3, after the datasheet and the last changes to ``stage_rows``, took 3084 s while the machine's load average stood near 15, and the probe's part of it 85 s.
