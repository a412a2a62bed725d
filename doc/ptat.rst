PTAT core
=========

The PTAT core is the monitor's current reference. It is a self-biased beta multiplier: a narrow NMOS diode and an NMOS K = 8 times wider, both in weak inversion at L = 2 µm, with an ``rppd`` resistor R in the source of the wide one and a cascoded PMOS mirror that forces equal currents into both. The loop settles where the drop across R equals the difference of the two gate-source voltages, so the core current is that drop over R. Deep in weak inversion the drop is UT·ln K. The wide device's body is on ``vss``, so its threshold rises by n − 1 times the drop and n cancels, which is why the drop is UT·ln K here and not n·UT·ln K.

The same PMOS mirror sources two copies. ``iout`` is four times the core current and feeds the LNA's ``ibias`` diode near 0.9 V. It scales with T/R, which is what the LNA's gain wants. ``vptat`` is twice the core current into an ``rppd`` resistor of eight times R, built from the core resistor's own unit, so R and its temperature coefficient drop out and ``vptat`` is 16 times the drop, about 1.0 V at 27 C.

``blocks/ptat/ptat.py`` builds the block from three catalog cells and two cells of loose devices (``device_rows``), and writes ``views/ptat.spice`` (one flat subcircuit with a device for every drawn unit, inner nets named as the extraction names them), ``views/ptat.sym`` and ``views/ptat.sch``. ``blocks/ptat/layout.py`` draws the layout, described with its sign-off after extraction in ``doc/ptat_layout.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``iout``
     - output
     - 20 µA at 27 C sourced into a load near 0.9 V (the LNA's ``ibias``)
   * - ``vptat``
     - output
     - about 1.0 V at 27 C, 3.1 mV/K, for a high-impedance input
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - supply
     - ground and substrate

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Role
   * - ``xpair``
     - ``mir_ptat_pair``
     - the core pair, 4 narrow and 32 wide units of 24 µm at L = 2 µm in one row, each side on its own source: the narrow diode on ``gn`` to ``vss``, the wide device from ``wide`` to ``rs``
   * - ``xmirror``
     - ``mir_ptat_mirror``
     - PMOS mirror, units of 6 µm at L = 2 µm with cascodes at L = 1 µm: 2 reference units on ``gp`` (the wide device's branch), and groups of 2 (into ``gn``), 8 (``iout``) and 4 (``vptat``) units
   * - ``xres``
     - ``res_ptat``
     - nine resistors of two ``rppd`` units of 1 × 23.9 µm, interleaved with a dummy at each end: A is R from ``rs`` to ``vss``, B to I in series are the ``vptat`` resistor
   * - ``xbias_p``
     - ``ptat_bias_p``
     - the ``pcas`` diode, the source of the ``ncas`` branch with its cascode, and the start-up pull-up
   * - ``xbias_n``
     - ``ptat_bias_n``
     - the ``pcas`` sink, the two ``ncas`` diodes, the wide device's cascode and the start-up sense and switches

The PMOS mirror is a low-voltage cascode. Its gate ``gp`` is tied to the reference cascode's drain, and ``pcas`` comes from a PMOS diode of a sixth of the unit's W/L that two units of the narrow device's size sink, half the core current. The mirror units then keep 0.45 to 0.7 V across them, at least 0.2 V above their saturation voltage at every corner. Without a cascode on the NMOS side, the wide device's drain is ``gp`` and follows ``vdd``, and the output current moved by 2 % from 3.0 to 3.6 V in a probe. The wide device therefore has one cascode of its own, whose gate ``ncas`` is two NMOS diodes in series fed by a small PMOS copy of the mirror. That holds its drain near 0.6 V, close to the narrow diode's own drain, and the line regulation falls to 0.04 %. Every bias comes from the block, and the benches add only the supply and the 0.9 V load.

At typical and 27 C the core current is 5.05 µA, the drop across R is 62.8 mV, ``vptat`` is 1.004 V and the block draws 44.6 µA at 3.3 V, ``iout`` included. The narrow device runs at a gm/ID of 21.6 and the wide one near 27.

Sizing
------

``luzprim/sizing/ptat.py`` (``make ptat-sizing``) reads the specification and the gm/ID tables and writes ``blocks/ptat/params.toml``, from which the catalog draws the pair, the mirror and the resistors. It picks the narrow device's width for a gm/ID of 21.5 at the core current, looks up VGS of the narrow and the wide device at their own current densities, and takes the drop across R as their difference over n, with n from the table's peak gm/ID. R is then set by the unit length, and the core current is solved again with the R that the rounded length gives. The first pass aims ``iout`` at 20 µA at typical. The corners spread unevenly about typical (``rppd`` moves by −10 and +10 %, and slow MOS raise the drop a little), so a second pass moves the target until the lowest and the highest corner sit equally far inside the 16 to 24 µA row, which puts typical at 19.75 µA.

The gm/ID target sets the slope margin. At a gm/ID of 19.5 (16 µm units) the narrow device sits further into moderate inversion, and its drop grows more slowly with temperature, which brought the slope down to 3009 ppm/K at ``slow_mos_fast_passives`` in a probe of that sizing (plain ngspice decks in a scratch folder, not kept). At 24 µm the lowest corner is 3093 ppm/K in the sign-off below.

The sizing refuses a result whose predicted current at 27 C, supply, mismatch or ``vptat`` headroom misses its row. It reports the slope and the linearity but does not hold them, because the tables put the slope about 5 % below ngspice, which is more than the slope row leaves. Their drop comes out 0.9 mV below the schematic's at −20 C and 2.3 mV below it at 85 C. ``tests/test_ptat.py`` compares the prediction with ngspice on ``views/ptat.spice`` at typical.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Sizing
     - ngspice on the schematic
     - Hand calculation
   * - ``iout`` at 27 C
     - 19.75 µA
     - 20.21 µA
     -
   * - drop across R
     - 61.3 mV
     - 62.8 mV
     - UT·ln K = 53.8 mV
   * - slope of ``vptat`` over its 27 C value
     - 2972 ppm/K
     - 3120 ppm/K
     - 1/T = 3332 ppm/K
   * - slope of ``vptat``
     -
     - 3.13 mV/K
     - 2 × 8 × k/q × ln 8 = 2.87 mV/K
   * - σ/mean of ``iout``
     - 1.01 %
     - 1.0145 % (the sign-off's 40 samples)
     -

The hand values are the deep weak-inversion ones. The narrow device's moderate inversion adds to the drop, and the added part grows more slowly with temperature than UT, so the slope over the 27 C value sits 6 % below 1/T. The tests hold the schematic within 10 % of the sizing and of 1/T, which catches a factor of 2 or a slope of the wrong sense. The mismatch estimate adds the pair's ΔVGS over the drop, both PMOS ratios (the core's through UT over the drop) and the core resistor, with the Pelgrom coefficients of the kit's mismatch library.

Start-up
--------

A self-biased loop can rest at zero current. The start-up branch is a weak pull-up, three PMOS of 0.3 µm at L = 10 µm in series from ``vdd`` to ``su`` (0.6 to 1.5 µA over the corners), a sense device of two narrow units on ``gn`` that sinks ``su``, and two switches on ``su`` that pull ``gp`` and ``pcas`` to ``vss``. While the core is off, ``su`` is high, so both PMOS gates are pulled down and current flows into the narrow diode. Once the core runs, the sense device can sink about half the core current, more than the pull-up gives, and ``su`` falls to a few tens of mV.

``tests/test_ptat.py::test_startup_branch_is_off_once_the_core_runs`` reads the switches' currents at the operating point of every corner from the ``dc`` bench on the schematic (``make test``, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iout``
     - ``su``
     - Current of each switch
   * - ``tt``
     - 20.21 µA
     - 18.1 mV
     - 2.7e-5 nA
   * - ``slow``
     - 21.37 µA
     - 11.0 mV
     - 5.7e-4 nA
   * - ``fast``
     - 19.54 µA
     - 30.7 mV
     - 1.9e-6 nA
   * - ``slow_cold``
     - 15.70 µA
     - 18.3 mV
     - 6.4e-8 nA
   * - ``fast_hot_low``
     - 26.52 µA
     - 10.6 mV
     - 4.0e-3 nA
   * - ``slow_mos_fast_passives``
     - 26.79 µA
     - 8.9 mV
     - 5.5e-4 nA
   * - ``fast_mos_slow_passives``
     - 15.56 µA
     - 47.1 mV
     - 3.3e-6 nA

The review of the monitor plan found no stable zero state in the kit's models for a probe core without a start-up branch. This core has one. With the two switches taken out of ``views/ptat.spice``, the ``startup`` bench left ``iout`` below 0.5 nA at 12 µs and 30 µs at ``tt`` and ``slow``, an error of 100 %, while the supply sweep to the operating point found the running state (a scratch script around the bench on 2026-12-21, not kept). The ``ncas`` and ``pcas`` biases come from the core's own currents, so at zero current the wide device's cascode is off as well. A planted fault that removes the switches would therefore fail the ``startup`` row on this core.

Benches
-------

Each bench in ``benches/ptat`` feeds the block from ``{vdd}`` and holds ``iout`` at 0.9 V with an ideal source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - ``dc``
     - ``iout_ua`` and ``supply_ua`` (the current from ``vdd``, ``iout`` included), and ``vptat_v``
   * - ``tempco``
     - ``slope_ppm``, the slope of a least-squares line through ``vptat`` at −20 to 85 C in 5 C steps over the line's value at 27 C, and ``linearity_pct``, the largest deviation from that line over the same value
   * - ``line``
     - ``iout_change_pct``, the change of ``iout`` from 3.0 to 3.6 V as a magnitude
   * - ``startup``
     - ``iout_error_pct``, ``iout`` 20 µs after a 10 µs ramp of ``vdd`` and the load from 0 V, against the operating point

Newton often fails on this loop from a plain operating point, in gmin and source stepping alike, and ngspice's transient fallback can then stop short of the operating point (8.7 % above the operating point in one probe at ``tt`` with an earlier sizing). Every bench therefore reaches its operating point through weak clamps on the loop's nets that a sweep lets go a decade a step, so the last point is the free circuit. A nodeset would reach only one piece of each net of the extracted layout (``doc/ptat_layout.rst``). ``startup`` uses no nodeset, and its clamps sit at 1e-15 S through the ramp. ``signoff/ptat.toml`` also gives every node 1 TΩ to ground, since a node between two devices that are both off had no DC path at ``ss`` and −20 C and even the zero-supply point failed, and raises Newton's step limits for the first point of an op and a sweep to 500. ``line`` and ``startup`` leave their figure out when the load current is below 1 nA, so a dead output fails its row instead of reading as a ratio of two leakages. ``tests/test_ptat.py`` runs each bench on a stand-in (``tests/cases/ptat_standin.spice``) whose figures are known in closed form and holds the printed figures to them, with curvature, line sensitivity and start-up lag in both directions.

Sign-off on the schematic, before the layout
--------------------------------------------

This run held the first sizes (the pair and the mirror in two rows, the mirror at L = 4 µm) on the schematic, before the layout existed. ``signoff run signoff/ptat.toml`` on 2026-12-21 took 142 s on 2 cores and ended ``SIGNOFF OPEN``, because every row waited for the layout. The layout then took the pair and the mirror into one row each at a mirror L of 2 µm, which raised the mismatch on the schematic to 1.356 %, and the sign-off after extraction is in ``doc/ptat_layout.rst``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Corner
   * - ``output_current``
     - 16 to 24 µA at 27 C
     - 18.09 to 22.89 µA
     - ``fast_mos_slow_passives``, ``slow_mos_fast_passives``
   * - ``slope``
     - 3000 to 3700 ppm/K
     - 3092.6 to 3142.3 ppm/K
     - ``slow_mos_fast_passives``, ``fast_mos_slow_passives``
   * - ``linearity``
     - at most 1 %
     - 0.193 %
     - ``slow_mos_fast_passives``
   * - ``line_regulation``
     - at most 1 %
     - 0.041 %
     - ``fast_mos_slow_passives``
   * - ``startup``
     - at most 2 %
     - 8.7e-5 %
     - ``fast_mos_slow_passives``
   * - ``supply_current``
     - at most 100 µA at 3.6 V
     - 58.66 µA
     - ``slow_mos_fast_passives``
   * - ``mismatch``
     - σ/mean at most 1.67 %
     - 1.0145 %
     - ``tt``, 40 samples
   * - ``area``
     - at most 10 000 µm²
     - not measured
     -

Without ``iout`` the block draws at most 31.9 µA, at ``slow_mos_fast_passives`` and 3.6 V (the ``dc`` bench on the schematic at each corner's temperature, 2026-12-21).

Open work
---------

The crossing study (``make crossings BLOCK=ptat``, ``doc/ptat_crossings.rst``) ran the four benches on the extracted layout at all 81 crossings on 2026-12-21 in 14.5 minutes on 4 cores, and every row held at every crossing. The closest is the output current, 22.32 µA at ``ss_m20_3v6_bcs`` against 24 µA. The CACE datasheet with ``vptat`` and ``iout`` against temperature is not built yet. It needs two changes to ``luzprim/datasheet.py`` first, listed in the README's Datasheet section.
