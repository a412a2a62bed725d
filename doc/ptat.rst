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
     - PMOS mirror, units of 6 µm at L = 3 µm with cascodes at L = 1 µm: 2 reference units on ``gp`` (the wide device's branch), and groups of 2 (into ``gn``), 8 (``iout``) and 4 (``vptat``) units
   * - ``xres``
     - ``res_ptat``
     - nine resistors of two ``rppd`` units of 1 × 23.9 µm, interleaved with a dummy at each end: A is R from ``rs`` to ``vss``, B to I in series are the ``vptat`` resistor
   * - ``xbias_p``
     - ``ptat_bias_p``
     - the ``pcas`` diode, the source of the ``ncas`` branch with its cascode, and the start-up pull-up
   * - ``xbias_n``
     - ``ptat_bias_n``
     - the ``pcas`` sink, the two ``ncas`` diodes, the wide device's cascode and the start-up sense and switches

The PMOS mirror is a low-voltage cascode. Its gate ``gp`` is tied to the reference cascode's drain, and ``pcas`` comes from a PMOS diode of an eighth of the unit's W/L (0.75 µm by 3 µm) that two units of the narrow device's size sink, half the core current. The mirror units then keep 0.40 to 0.64 V across them, 0.22 V or more above their saturation voltage at every corner (the ``dc`` bench on the schematic at each corner's own supply and temperature, ngspice's ``vdss``, 2026-12-21). Without a cascode on the NMOS side, the wide device's drain is ``gp`` and follows ``vdd``, and the output current moved by 2 % from 3.0 to 3.6 V in a probe. The wide device therefore has one cascode of its own, whose gate ``ncas`` is two NMOS diodes in series fed by a PMOS copy of an eighth of a mirror unit, a sixteenth of the core current. That holds its drain near 0.6 V, close to the narrow diode's own drain, and the line regulation falls to 0.04 %. Every bias comes from the block, and the benches add only the supply and the 0.9 V load.

At typical and 27 C the core current is 5.05 µA, the drop across R is 62.7 mV, ``vptat`` is 1.003 V and the block draws 44.5 µA at 3.3 V, ``iout`` included. The narrow device runs at a gm/ID of 21.6 and the wide one near 27.

Sizing
------

``luzprim/sizing/ptat.py`` (``make ptat-sizing``) reads the specification and the gm/ID tables and writes ``blocks/ptat/params.toml``, from which the catalog draws the pair, the mirror and the resistors. It picks the narrow device's width for a gm/ID of 21.5 at the core current, looks up VGS of the narrow and the wide device at their own current densities, and takes the drop across R as their difference over n, with n from the table's peak gm/ID. R is then set by the unit length, and the core current is solved again with the R that the rounded length gives. The first pass aims ``iout`` at 20 µA at typical. The corners spread unevenly about typical (``rppd`` moves by −10 and +10 %, and slow MOS raise the drop a little), so a second pass moves the target until the lowest and the highest corner sit equally far inside the 16 to 24 µA row, which puts typical at 19.75 µA.

The gm/ID target sets the slope margin. At a gm/ID of 19.5 (16 µm units) the narrow device sits further into moderate inversion, and its drop grows more slowly with temperature, which brought the slope down to 3009 ppm/K at ``slow_mos_fast_passives`` in a probe of that sizing (plain ngspice decks in a scratch folder, not kept). At 24 µm the lowest corner is 3093 ppm/K in the sign-off below.

The sizing refuses a result whose predicted current at 27 C, supply, mismatch (with the margin in section Mismatch) or ``vptat`` headroom misses its row. It reports the slope and the linearity but does not hold them, because the tables put the slope about 5 % below ngspice, which is more than the slope row leaves. Their drop comes out 0.9 mV below the schematic's at −20 C and 2.3 mV below it at 85 C. ``tests/test_ptat.py`` compares the prediction with ngspice on ``views/ptat.spice`` at typical.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - Sizing
     - ngspice on the schematic
     - Hand calculation
   * - ``iout`` at 27 C
     - 19.75 µA
     - 20.19 µA
     -
   * - drop across R
     - 61.3 mV
     - 62.7 mV
     - UT·ln K = 53.8 mV
   * - slope of ``vptat`` over its 27 C value
     - 2972 ppm/K
     - 3128 ppm/K
     - 1/T = 3332 ppm/K
   * - slope of ``vptat``
     -
     - 3.14 mV/K
     - 2 × 8 × k/q × ln 8 = 2.87 mV/K
   * - σ/mean of ``iout``
     - 1.20 %
     - 1.207 % (200 samples)
     -

The hand values are the deep weak-inversion ones. The narrow device's moderate inversion adds to the drop, and the added part grows more slowly with temperature than UT, so the slope over the 27 C value sits 6 % below 1/T. The tests hold the schematic within 10 % of the sizing and of 1/T, which catches a factor of 2 or a slope of the wrong sense. The mismatch estimate and its check against ngspice follow below.

Mismatch
--------

The spread of ``iout`` comes from the pair's gate voltages, the ratios of the PMOS mirror and the core resistor. The narrow device's gate voltage equals n·I·R plus the wide device's gate-source voltage at zero body bias. A small change of the core current therefore moves both sides, and a gate-voltage error δ between the two devices moves the current by δ/D, where

    D = n·I·R + 1/(gm/ID)wide − 1/(gm/ID)narrow,

74 mV here against a drop of 61 mV. A ratio error ε of the mirror's core group (the narrow diode's current against the reference) changes the narrow device's gate voltage by ε/(gm/ID)narrow and so moves the core current by 0.63 ε. In deep weak inversion both gm/ID are 1/(n·UT), and this becomes the familiar UT/(I·R), 0.42 here. The iout group's ratio error reaches ``iout`` directly. The reference units sit in both ratios with the same sign, so their error counts 1.63 times. The core resistor's relative error moves the current by n·I·R/D, 1.13 times.

The sizing takes a unit's current error as gm/ID times its threshold sigma, with the kit's mobility term and its 3 nm of length and width per instance added. A unit of ``rppd`` has a sheet term over the square root of its area, a width term of 0.01 µm over the square root of its length, and a length term of 0.01 µm over the square root of its width. Our tests hold the single-unit figures of the estimate within 10 % of ngspice, with 300 mismatched copies in one deck at a fixed seed: 0.371 % against 0.396 % for one ``rppd`` unit and 0.709 % against 0.750 % for one mirror unit at its operating point (``make test``, 2026-12-21).

The table gives each group's share, as the sizing writes it into ``blocks/ptat/params.toml`` and as ngspice gives it with the kit's mismatch on that group alone. The ngspice runs were scratch runs on 2026-12-21, not kept. Each took the ``dc`` bench's deck as ``signoff sim signoff/ptat.toml dc --corner tt --schematic`` writes it for one sample, set ``mm_ok=0`` on every device of the schematic outside the group, and ran it in plain ngspice with seeds 1 to 200 (``taskset -c 2,3``, two runs at a time).

.. list-table:: σ/mean of ``iout`` at typical, in %
   :header-rows: 1

   * - Group
     - Sizing, mirror L = 2 µm
     - ngspice, mirror L = 2 µm
     - Sizing, mirror L = 3 µm
     - ngspice, mirror L = 3 µm
   * - pair, 4 and 32 units
     - 0.730
     - 0.773
     - 0.730
     - 0.771
   * - mirror reference, 2 units
     - 1.155
     - 1.109
     - 0.816
     - 0.749
   * - mirror core group, 2 units
     - 0.446
     - 0.430
     - 0.315
     - 0.290
   * - mirror iout group, 8 units
     - 0.355
     - 0.325
     - 0.251
     - 0.220
   * - core resistor, 2 units
     - 0.297
     - 0.296
     - 0.297
     - 0.296
   * - mirror cascodes
     -
     - 0.002
     -
     - 0.002
   * - the rest (bias and start-up devices, the vptat group and resistor, dummies)
     -
     - 0.017
     -
     - 0.032
   * - every device
     - 1.51
     - 1.531
     - 1.20
     - 1.207

The mirror's reference was the largest share at L = 2 µm, and the mirror's three groups together outweighed the pair. In strong inversion a unit's error gm/ID·σVT falls as 1/L at a given current whatever its W, so the mirror went to L = 3 µm. Its W stays at 6 µm, since its eight cascode tracks need 5.6 µm and a narrower unit cannot be drawn in one row. A longer mirror does not fit the area row (PTAT core layout, section Sizing for the area). The earlier estimate, 1.26 % at L = 2 µm, took the reference's error as independent in the two ratios, moved the core current by UT/(I·R) per unit of core ratio error, and set the pair's error over I·R rather than D, so it came out 18 % below ngspice.

On the extracted layout at typical, 200 samples give σ/mean = 1.134 %, 5.8 % below the sizing's 1.20 % (PTAT core layout, section Mismatch over 200 samples). A sigma from 40 samples is known only to about 1/√78, or ±11 %, so the sizing refuses a parameter set whose estimate, raised by three such standard errors (1.34 times), exceeds the row's 1.67 %. The mirror at L = 2 µm gives 2.02 % and is refused, and at L = 3 µm it is 1.61 %.

Start-up
--------

A self-biased loop can rest at zero current. The start-up branch is a weak pull-up, three PMOS of 0.3 µm at L = 10 µm in series from ``vdd`` to ``su`` (0.6 to 1.5 µA over the corners), a sense device on ``gn`` of three units of the narrow device's size that sinks ``su``, and two switches on ``su`` that pull ``gp`` and ``pcas`` to ``vss``. While the core is off, ``su`` is high, so both PMOS gates are pulled down and current flows into the narrow diode. Once the core runs, the sense device can sink about three quarters of the core current, more than the pull-up gives, and ``su`` falls to a few mV.

``tests/test_ptat.py::test_startup_branch_is_off_once_the_core_runs`` reads the switches' currents at the operating point of every corner from the ``dc`` bench on the schematic (``pytest tests/test_ptat.py -s`` on 2026-12-21, the larger of the two switches):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iout``
     - ``su``
     - Switch current
   * - ``tt``
     - 20.19 µA
     - 11.1 mV
     - 2.2e-5 nA
   * - ``slow``
     - 21.36 µA
     - 7.0 mV
     - 5.3e-4 nA
   * - ``fast``
     - 19.51 µA
     - 17.2 mV
     - 1.2e-6 nA
   * - ``slow_cold``
     - 15.68 µA
     - 11.1 mV
     - 5.1e-8 nA
   * - ``fast_hot_low``
     - 26.50 µA
     - 6.8 mV
     - 3.7e-3 nA
   * - ``slow_mos_fast_passives``
     - 26.77 µA
     - 5.8 mV
     - 5.1e-4 nA
   * - ``fast_mos_slow_passives``
     - 15.54 µA
     - 22.4 mV
     - 1.5e-6 nA

The review of the monitor plan found no stable zero state in the kit's models for a probe core without a start-up branch. This core has one. The ``ncas`` and ``pcas`` biases come from the core's own currents, so at zero current the wide device's cascode is off as well. The planted fault ``startup_removed`` leaves both switches out of the bias stack, in the netlist and in the layout, and the ``startup`` row catches it at all seven corners. ``iout`` stays below 20 nA at 30 µs, and the row reads 99.93 to 100 % against 2 % (``signoff run signoff/ptat.toml`` on 2026-12-21, PTAT core layout, section Planted faults).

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
     - ``iout_error_pct``, ``iout`` 20 µs after a 10 µs ramp of ``vdd`` and the load from 0 V, against the operating point, and ``late`` and ``settled``, the two currents

Newton often fails on this loop from a plain operating point, in gmin and source stepping alike, and ngspice's transient fallback can then stop short of the operating point (8.7 % above the operating point in one probe at ``tt`` with an earlier sizing). Every bench therefore reaches its operating point through weak clamps on the loop's nets that a sweep lets go a decade a step, so the last point is the free circuit. A nodeset would reach only one piece of each net of the extracted layout (PTAT core layout, section Benches on the extracted layout). In ``startup`` the clamps sit at 1e-15 S through the ramp. Its operating point comes from a second transient of 60 µs at the full supply, started from zero with ``uic``, in which the clamps are let go from 1e-3 S to 1e-15 S between 1 and 13 µs. A DC sweep of the clamps, as in the other benches, failed to converge on the extracted netlist at ``fast``, ``fast_hot_low`` and ``fast_mos_slow_passives`` once the start-up switches were left out, and a failed run voids a row instead of failing it. On the clean layout the two references agree, the worst figure moving from 4.42e-4 % to 4.55e-4 % at ``slow_cold``. ``signoff/ptat.toml`` also gives every node 1 TΩ to ground, since a node between two devices that are both off had no DC path at ``ss`` and −20 C and even the zero-supply point failed, and raises Newton's step limits for the first point of an op and a sweep to 500. ``line`` leaves its figure out when the load current is below 1 nA, so a dead output fails its row instead of reading as a ratio of two leakages. ``startup`` prints 100 % when its operating point carries less than 1 µA, because the running state carries 15 to 27 µA at the corners and anything below is a leakage, as in a core that never starts. The second transient of a core without its start-up switches can end in either state, and a ratio of two leakages (3.3 nA at 30 µs against 1.4 nA at the operating point, at ``fast`` in one run) would read as a number that means nothing. ``tests/test_ptat.py`` runs each bench on a stand-in (``tests/cases/ptat_standin.spice``) whose figures are known in closed form and holds the printed figures to them, with curvature, line sensitivity and start-up lag in both directions.

Sign-off on the schematic, before the layout
--------------------------------------------

This run held the first sizes (the pair and the mirror in two rows, the mirror at L = 4 µm) on the schematic, before the layout existed. ``signoff run signoff/ptat.toml`` on 2026-12-21 took 142 s on 2 cores and ended ``SIGNOFF OPEN``, because every row waited for the layout. The layout then took the pair and the mirror into one row each at a mirror L of 2 µm, which raised the mismatch on the schematic to 1.356 %. The mirror is now at L = 3 µm (section Mismatch above), and the sign-off after extraction is in PTAT core layout.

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

The crossing study (``make crossings BLOCK=ptat``, ``doc/ptat_crossings.rst``) ran the four benches on the extracted layout of the present sizes at all 81 crossings on 2026-12-21 in 28.0 minutes on 2 cores (``taskset -c 2,3``), and every row held at every crossing. The closest is the output current, 22.37 µA at ``ss_m20_3v6_bcs`` against 24 µA. The CACE datasheet with ``vptat`` and ``iout`` against temperature is not built yet. It needs two changes to ``luzprim/datasheet.py`` first, listed in the README's Datasheet section.
