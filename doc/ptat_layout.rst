PTAT core layout
================

``blocks/ptat/layout.py`` draws the PTAT core into ``build/gds/ptat.gds`` (``python -m blocks.ptat.layout --gds build/gds``, which ``make`` runs after ``blocks.ptat.ptat``). It takes the cells and the nets on their ports from ``blocks/ptat/ptat.py`` (``INSTANCES`` and ``cells()``), so a new parameter set from the sizing reaches the layout without an edit there. The five placed cells sit in one core cell, ``ptat_core``, and the top cell ``ptat`` holds that core once, a p+ guard ring around it, the wires and the pins.

Floorplan
---------

The ratioed pair (``xpair``) runs along the bottom in one row, its 4 narrow and 32 wide units interdigitated about the row's centre with a dummy at each end. The resistor array (``xres``) sits above the pair's left end. Its rppd units are interleaved so that every resistor's centroid lies on the array's centre, with the core resistor's two units at the ends of the row and a dummy beyond each. To the right of the resistor the PMOS mirror (``xmirror``) and the PMOS bias cell (``xbias_p``) are stacked, and the NMOS bias cell (``xbias_n``) stands a quarter turn round along the right edge. The MOS cells above the pair abut it and each other, because their ThickGateOx and NWell must merge there (TGO.e needs 0.86 µm between two regions, NW.b 0.62 µm).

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

The block measures 136.06 µm by 70.54 µm, or 9597.7 µm² against the row's 10 000 µm².

Sizing for the area
-------------------

With the sizes of the schematic work, the pair and the mirror in two rows each and the mirror at L = 4 µm, the five cells' own boxes add up to 10 326 µm², so no floorplan fits the row. The sizing (``luzprim/sizing/ptat.py``, ``make ptat-sizing``) now draws the pair and the mirror in one row each and the mirror at L = 2 µm, which brings the cells to 8704 µm². The mirror's W stays at 6 µm, just above the 5.6 µm that the tracks of its three output groups need. The shorter mirror raises the predicted mismatch from 1.01 % to 1.26 %. On the schematic the mismatch row went from 1.011 % to 1.356 %, and the other rows moved by less than 1 % of their limits, except the line regulation, which went from 0.042 % to 0.092 % (limit 1 %). These schematic figures come from ``signoff run signoff/ptat.toml`` before and after the change on 2026-12-21.

Benches on the extracted layout
-------------------------------

The extracted netlist splits every net into pieces joined by wiring resistance, and a ``.nodeset`` reaches only the piece that keeps the net's name. In the first run after extraction many operating points fell back to ngspice's transient op, which stopped short of the point, and the mismatch row read 5.9 % and the line regulation 22 % at ``fast``. The ``dc``, ``line``, ``tempco`` and ``startup`` benches therefore hold the loop's nets with weak clamps toward the old nodeset values and let go of them in a DC sweep, half a decade a step from 1e-3 S down to 1e-15 S. The last point is the free circuit, since each clamp is then a thousandth of the conductance that ``rshunt`` puts on every node. We reran six saved ``dc`` decks of the extracted netlist with the clamps, in scratch runs that are not kept. At ``tt`` they gave 19.7253 µA, as did a plain operating point with a nodeset on every piece of the extracted nets, and on the other five they agreed with a sweep of the supply up from 0 V within 1 nA. They took 1.4 to 6.6 s a run, where the plain operating point with its transient fallback had taken up to 85 s.

Results after extraction
------------------------

Every row holds at all seven corners on the netlist that Magic extracts with wiring resistance and capacitance. The figures come from ``taskset -c 4,5,6,7 signoff run signoff/ptat.toml`` on 2026-12-21, which ended in ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ``output_current``
     - 16 to 24 µA
     - 17.699 µA (22.278 µA at the top)
     - ``fast_mos_slow_passives`` (``slow_mos_fast_passives``), 27 C
   * - ``slope``
     - 3000 to 3700 ppm/K
     - 3100 ppm/K
     - ``slow_mos_fast_passives``
   * - ``linearity``
     - at most 1 %
     - 0.189 %
     - ``slow_mos_fast_passives``
   * - ``line_regulation``
     - at most 1 %
     - 0.0987 %
     - ``fast_hot_low``
   * - ``startup``
     - at most 2 %
     - 0.0015 %
     - ``slow_cold``
   * - ``supply_current``
     - at most 100 µA
     - 56.9 µA
     - ``slow_mos_fast_passives``, 3.6 V
   * - ``mismatch``
     - at most 0.0167
     - 0.0149
     - ``tt``, 40 samples
   * - ``area``
     - at most 10 000 µm²
     - 9597.7 µm²
     -

The output current at typical is 19.73 µA. The mismatch row has the least margin. Its 40 samples after extraction are not the same draws as on the schematic (sample by sample the currents differ by up to 5 % either way), so 1.49 % there against 1.36 % on the schematic is within the spread of a sigma taken from 40 samples.

The run took 2 min 36 s on four cores (``taskset -c 4,5,6,7``). On two cores (``taskset -c 4,5``, the same day) it took 3 min 41 s: DRC 22 s, LVS 4 s, extraction 16 s, the specification 192 s and the planted faults 28 s.

Planted faults
--------------

Both faults strap out the second unit of the core resistor, the one from its inner joint to ``a2`` on ``vss``, with a Metal1 box over the unit's two heads. The box spans the heads and no more, so DRC stays clean. ``signoff run`` applies each patch to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Seen in the run above
   * - ``core_resistor_short``
     - the strap in ``blocks/ptat/layout.py`` and the unit's inner net on ``a2`` in the netlist of ``blocks/ptat/ptat.py`` (built with ``make views``)
     - ``spec:output_current``
     - 38.9 to 50.1 µA, above 24 µA at all seven corners
   * - ``core_resistor_short_layout``
     - the strap alone
     - ``lvs``
     - ``Xres_RA1`` is L = 47.86 µm in the schematic and 23.93 µm in the layout
