PTAT core layout
================

``blocks/ptat/layout.py`` draws the PTAT core into ``build/gds/ptat.gds`` (``python -m blocks.ptat.layout --gds build/gds``, which ``make`` runs after ``blocks.ptat.ptat``). It takes the cells and the nets on their ports from ``blocks/ptat/ptat.py`` (``INSTANCES`` and ``cells()``), so a new parameter set from the sizing reaches the layout without an edit there. The five placed cells sit in one core cell, ``ptat_core``, and the top cell ``ptat`` holds that core once, a p+ guard ring around it, the wires and the pins.

Floorplan
---------

The ratioed pair (``xpair``) runs along the bottom in one row, its 4 narrow and 32 wide units interdigitated about the row's centre with a dummy at each end. The resistor array (``xres``) sits above the pair's left end. Its rppd units are interleaved so that every resistor's centroid lies on the array's centre, with the core resistor's two units at the ends of the row and a dummy beyond each. To the right of the resistor the PMOS mirror (``xmirror``) sits on the pair and reaches 13 µm past its right end. The PMOS bias cell (``xbias_p``) is shorter than the mirror and sits on the mirror's right end, placed so that its right ``vdd`` bar lies over the mirror's right source bar, where the ``vdd`` trunk on Metal4 joins the two. The NMOS bias cell (``xbias_n``) stands a quarter turn round along the right edge. The MOS cells above the pair abut it and each other, because their ThickGateOx and NWell must merge there (TGO.e needs 0.86 µm between two regions, NW.b 0.62 µm).

Every connection lands on the Metal3 bars at the cells' ends, and the wires run on Metal4 over the cells, with Metal5 where a net must cross another. The floorplan code refuses the layout if two nets' wires on one metal come closer than its spacing. The vptat resistor's pieces are joined in series over the array itself, each join on a Metal4 level of its own, and ``rs`` drops from the core resistor's end onto the wide side's source bar. ``gn`` runs along the top of the pair from the mirror's ``gn`` group to the pair's diode and on to the NMOS bias cell. The five nets that the two bias cells share (``su``, ``ncas``, ``pcas``, ``gp`` and ``vss``) cross between their bars on Metal4.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``iout``, ``vptat``
     - Metal5
     - top edge, above the mirror's ``do2`` and ``do3`` bars
   * - ``vdd``
     - Metal5
     - top edge, above the PMOS bias cell's ``vdd`` bar
   * - ``vss``
     - Metal5
     - bottom edge, on the guard ring below the NMOS bias cell

The guard ring is p+ Activ on the substrate, 0.5 µm wide, at 0.49 µm from the core's box, the least spacing that ``guard_ring.least_spacing`` finds (pSD.b, the ring's pSD to the resistor array's). Metal1 straps tie the bodies of the pair, the resistor array and the NMOS bias cell to it, and the ``vss`` pin sits on it. Because the ring check protects one placed instance and wants no other device in the ring's hole, the ring goes round ``ptat_core`` rather than round single cells. ``blocks/ptat/rings.toml`` lists it, and ``make check-rings`` judges it in the built layout.

The block measures 151.60 µm by 65.46 µm, or 9923.7 µm² against the row's 10 000 µm².

Sizing for the area
-------------------

With the sizes of the schematic work, the pair and the mirror in two rows each and the mirror at L = 4 µm, the five cells' own boxes add up to 10 326 µm², so no floorplan fits the row. The first layout drew the pair and the mirror in one row each and the mirror at L = 2 µm, which brought the cells to 8704 µm² and the block to 9597.7 µm². The mirror's ratio errors are the largest part of the output current's spread (PTAT core, section Mismatch), so the short mirror left the mismatch row little margin. Its 40 samples after extraction read 1.490 % with the CI's seeds and 1.652 % with ``--seed 20261222``, against 1.67 %.

The mirror is now at L = 3 µm, which lowers the estimate from 1.51 % to 1.20 %. Its W stays at 6 µm, just above the 5.6 µm that the tracks of its three output groups need. The longer units make the mirror 89.0 µm long instead of 71.0 µm, and it now reaches past the pair's right end, so the NMOS bias cell moved right. To win the height back, the bias cells were redrawn. The ``pcas`` diode and the ``ncas`` source went from 3 µm by 12 µm to 0.75 µm by 3 µm, the same W/L at the mirror's L, which takes the PMOS bias cell from three rows to two (20.0 to 14.2 µm high). The two ``ncas`` diodes went from 2 µm by 2 µm to 1 µm by 1 µm, into the NMOS bias cell's row at L = 1 µm, which shortens that cell from 65.85 to 60.58 µm. The block is then 151.60 µm by 65.46 µm, where the resistor column above the pair sets the height. A mirror at L = 3.5 µm makes the block 160.6 µm wide, over 10 000 µm² at any height these cells allow (a layout probe on 2026-12-21).

Benches on the extracted layout
-------------------------------

The extracted netlist splits every net into pieces joined by wiring resistance, and a ``.nodeset`` reaches only the piece that keeps the net's name. In the first run after extraction many operating points fell back to ngspice's transient op, which stopped short of the point, and the mismatch row read 5.9 % and the line regulation 22 % at ``fast``. The ``dc``, ``line``, ``tempco`` and ``startup`` benches therefore hold the loop's nets with weak clamps toward the old nodeset values and let go of them, half a decade a step from 1e-3 S down to 1e-15 S. The first three let go in a DC sweep, and ``startup`` in a second transient (PTAT core, section Benches). The last point is the free circuit, since each clamp is then a thousandth of the conductance that ``rshunt`` puts on every node. We reran six saved ``dc`` decks of the extracted netlist with the clamps, in scratch runs that are not kept. At ``tt`` they gave 19.7253 µA, as did a plain operating point with a nodeset on every piece of the extracted nets, and on the other five they agreed with a sweep of the supply up from 0 V within 1 nA. They took 1.4 to 6.6 s a run, where the plain operating point with its transient fallback had taken up to 85 s.

Results after extraction
------------------------

Every row holds at all seven corners on the netlist that Magic extracts with wiring resistance and capacitance. The figures come from ``taskset -c 2,3 signoff run signoff/ptat.toml`` on 2026-12-21, which ended in ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``output_current``
     - 16 to 24 µA
     - 17.755 µA (22.359 µA at the top)
     - ``fast_mos_slow_passives`` (``slow_mos_fast_passives``), 27 C
   * - ``slope``
     - 3000 to 3700 ppm/K
     - 3107 ppm/K
     - ``slow_mos_fast_passives``
   * - ``linearity``
     - at most 1 %
     - 0.188 %
     - ``slow_mos_fast_passives``
   * - ``line_regulation``
     - at most 1 %
     - 0.0672 %
     - ``fast_mos_slow_passives``
   * - ``startup``
     - at most 2 %
     - 4.5e-4 %
     - ``slow_cold``
   * - ``supply_current``
     - at most 100 µA
     - 57.3 µA
     - ``slow_mos_fast_passives``, 3.6 V
   * - ``mismatch``
     - at most 0.0167
     - 0.0126
     - ``tt``, 40 samples
   * - ``area``
     - at most 10 000 µm²
     - 9923.7 µm²
     -

The output current at typical is 19.80 µA. The mismatch row read 0.0149 with the mirror at L = 2 µm and reads 0.0126 now, with the same seeds.

The run took 7 min 28 s on two cores: DRC 21 s, LVS 2 s, extraction 11 s, the specification 208 s and the planted faults 238 s. The first layout's run took 3 min 41 s on two cores. The ``startup`` bench's second transient adds about a minute to the specification, and ``startup_removed`` adds a build with ``make`` and seven ``startup`` runs to the faults.

Mismatch over 200 samples
-------------------------

The sign-off judges the mismatch row on 40 samples, whose sigma is known only to about ±11 %. To see the margin, ``taskset -c 2,3 signoff sim signoff/ptat.toml dc --corner tt --samples 200`` ran the ``dc`` bench on the extracted layout at typical on 2026-12-21, outside the CI. signoff gave sample k the seed k, so the seeds were 1 to 200, and the run took under 4 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mean of ``iout``
     - 19.750 µA
   * - sigma of ``iout``
     - 0.2239 µA
   * - σ/mean
     - 1.134 %
   * - sizing's estimate
     - 1.20 %, 5.8 % above
   * - the schematic, seeds 1 to 200 (PTAT core, section Mismatch)
     - 1.207 %

A sigma from 200 samples is known to about ±5 %, so the estimate and the extracted layout agree. At the row's 40 samples a true σ/mean of 1.13 % would have to read 47 % high, over four standard errors, to fail the 1.67 % row.

Planted faults
--------------

The first two faults strap out the second unit of the core resistor, the one from its inner joint to ``a2`` on ``vss``, with a Metal1 box over the unit's two heads. The box spans the heads and no more, so DRC stays clean. The third leaves both start-up switches out of the bias stack, so the NMOS bias cell is drawn without them and the netlist lacks them too. ``signoff run`` applies each patch to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Seen in the run above
   * - ``core_resistor_short``
     - the strap in ``blocks/ptat/layout.py`` and the unit's inner net on ``a2`` in the netlist of ``blocks/ptat/ptat.py`` (built with ``make views``)
     - ``spec:output_current``
     - 39.1 to 50.3 µA, above 24 µA at all seven corners
   * - ``core_resistor_short_layout``
     - the strap alone
     - ``lvs``
     - ``Xres_RA1`` is L = 47.8 µm in the schematic and 23.9 µm in the layout
   * - ``startup_removed``
     - ``mn_start_gate`` and ``mn_start_cascode`` taken out of ``BIAS_STACK`` in ``blocks/ptat/ptat.py`` (built with ``make``)
     - ``spec:startup``
     - 99.93 to 100 % at all seven corners, with ``iout`` below 20 nA at 30 µs

Without the switches the ``startup`` bench's second transient, which finds the operating point, ended in the running state at ``fast_hot_low`` (25.93 µA, so 99.93 %) and in the zero state at the other six corners, which the bench reads as 100 %.
