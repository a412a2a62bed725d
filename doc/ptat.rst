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

Every bench reaches its operating point through the core's clamps, and ``signoff/ptat.toml`` sets the options that the core needs, both described under Simulator settings below. In ``startup`` the clamps sit at 1e-15 S through the ramp. Its operating point comes from a second transient of 60 µs at the full supply, started from zero with ``uic``, in which the clamps are let go from 1e-3 S to 1e-15 S between 1 and 13 µs. The ramp runs with a largest step of 20 ns and the second transient with 100 ns. A DC sweep of the clamps, as in the other benches, failed to converge on the extracted netlist at ``fast``, ``fast_hot_low`` and ``fast_mos_slow_passives`` once the start-up switches were left out, and a failed run voids a row instead of failing it. On the clean layout the two references agree, the worst figure moving from 4.42e-4 % to 4.55e-4 % at ``slow_cold``. ``line`` leaves its figure out when the load current is below 1 nA, so a dead output fails its row instead of reading as a ratio of two leakages. ``startup`` prints 100 % when its operating point carries less than 1 µA, because the running state carries 15 to 27 µA at the corners and anything below is a leakage, as in a core that never starts. The second transient of a core without its start-up switches can end in either state, and a ratio of two leakages (3.3 nA at 30 µs against 1.4 nA at the operating point, at ``fast`` in one run) would read as a number that means nothing. ``tests/test_ptat.py`` runs each bench on a stand-in (``tests/cases/ptat_standin.spice``) whose figures are known in closed form and holds the printed figures to them, with curvature, line sensitivity and start-up lag in both directions.

Simulator settings
------------------

The core has a stable state at zero current, and until its start-up branch turns it on, several of its nodes sit between devices that are both off. ngspice therefore needs help to find its operating point, and a transient that passes the turn-on needs a bounded step. These are the settings. The runs below show what ``rshunt``, the clamps and the bounded step avoid. The raised step limits come from the runs that set up the sign-off after extraction, and were not tried again here.

.. list-table::
   :header-rows: 1

   * - Setting
     - Where
     - What it avoids
   * - ``rshunt=1e12``
     - ``[spice]`` options of the sign-off configuration
     - nodes with no DC path, and failed points in a supply sweep from 0 V
   * - ``itl1=500 itl2=500``
     - the same
     - Newton running out of steps on the first point of an op or a sweep
   * - the clamps, let go by ``dc vrelease -3 -15 -0.5``
     - every deck that holds the core
     - a plain op that falls back to ngspice's transient op and stops short
   * - a largest step of 5 µs on a 10 ms supply ramp
     - the ``tran`` line, as ``tran 100u 20m 0 5u``
     - "Timestep too small" where the core turns on
   * - ``option klu``
     - the control blocks of ``startup``, ``line`` and ``tempco``
     - the slower default solver (Sparse 1.3), at the same figures
   * - a largest step of 20 ns on the ``startup`` ramp and 100 ns in its second transient
     - the two ``tran`` lines of ``startup``
     - a start-up figure that moves with the ramp's step

``gmin`` stays at the default. A gmin of 1e-10 S left the ramp failure as it was.

KLU and the two steps of ``startup`` came in to bring the sign-off's run time down, and PTAT core layout compares them with the decks they replaced under Sign-off time. The start-up figure compares two currents that agree to five or six digits, so a coarser ramp step moves it even where neither current moves by 0.01 %, and the ramp keeps its 20 ns step. The ``dc`` bench stays on the default solver, because KLU made its runs of about a second slightly slower.

Clamps
~~~~~~

``benches/ptat/ptat_clamps.sym`` is an xschem symbol of type ``netlist_commands``. Placed in a testbench, it writes a source ``Vrelease`` on node ``release`` and one B source on each net of the core's loop (``gn``, ``gp``, ``pcas``, ``ncas``, ``wide``, ``rs`` and ``su`` inside the core, and ``vptat``). Each pulls its net toward a first guess of the operating point with a conductance of 10^v(release) S. The deck's control block sweeps ``dc vrelease -3 -15 -0.5`` and reads the last point, where every clamp is 1e-15 S, a thousandth of the conductance that ``rshunt`` puts on every node, so the last point is the free circuit. The sweep lets the clamps go half a decade a step. The guesses are the operating point at typical, rounded (``gn`` at 0.6 V, ``gp`` 1.1 V below ``vdd``). With every guess moved by +0.2 V, and again by −0.2 V, the load deck of the test below still gave the ``dc`` bench's ``iout`` to seven digits at ``tt``, ``fast`` and ``slow_cold`` on the schematic (a scratch run of the test's functions, 2026-12-21), so a resized core can keep them. The extracted netlist was not tried with moved guesses. A nodeset would not serve, because it reaches only one piece of each net of the extracted layout, as PTAT core layout describes under Benches on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Default
     - Description
   * - ``dut``
     - ``xdut``
     - the core's instance path, with dots between levels
   * - ``vdd``
     - ``vdd``
     - the net on the core's ``vdd``
   * - ``vptat``
     - ``vptat``
     - the net on the core's ``vptat``

In the PTAT benches the core is ``xdut``, and the symbol is placed with its defaults. In a deck of the front end, where the core is the instance ``xptat`` of the block ``xdut``, it is placed as

.. code-block:: text

   C {ptat_clamps.sym} -720 760 0 0 {name=clamps dut=xdut.xptat vdd=vdd vptat=vptat}

and writes lines such as ``Bclamp_gn GND xdut.xptat.gn I=pwr(10, v(release)) * (0.6 - v(xdut.xptat.gn))``. ``vptat`` names the net at the top of the deck that the core's ``vptat`` port is on, because ngspice has no name for a port's net inside the subcircuit. The symbol writes only at the top level, and a deck holds one of it, because the source names are fixed. The netlister finds a symbol beside the schematic, so a bench in another folder names it by its path from there (``../ptat/ptat_clamps.sym``). In the symbol file each path is written as ``@dut\\\\.gn``, because xschem ends an attribute's name only at a space or an escaped character, and two levels of escaping are taken off before the format is read. signoff keeps the clamp lines of a deck when it drops the deck's own copies of the cells (the decks of the PTAT sign-off hold all eight). An ``op`` after the sweep in the same control block needed source stepping at ``tt`` on the extracted netlist, as a plain op does, so it did not start from the released point. Whether an AC or noise analysis in a larger deck can rest on the clamps was not tried.

``tests/test_ptat_clamps.py`` runs a deck of the core one level down (``xdut.xptat``), with ``iout`` into an NMOS diode of two of the LNA's bias units (5 µm at L = 2 µm), on ``views/ptat.spice`` at every corner. It netlists ``tests/cases/ptat_clamps_load.sch`` with the symbol, and runs the ``dc`` bench at the voltage that the diode settles to. The two must agree within 0.1 %, and neither run may print a failed gmin or source stepping. The same test holds a 10 ms supply ramp with the bounded step and a supply sweep from 0 V at 0 and −20 C to the ``dc`` bench in the same way (``make test``, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iout`` into the diode
     - Diode voltage
     - ``dc`` bench at that voltage
   * - ``tt``
     - 20.15627 µA
     - 0.885 V
     - 20.15627 µA
   * - ``slow``
     - 21.31388 µA
     - 0.922 V
     - 21.31388 µA
   * - ``fast``
     - 19.49015 µA
     - 0.845 V
     - 19.49015 µA
   * - ``slow_cold``
     - 15.65247 µA
     - 0.920 V
     - 15.65247 µA
   * - ``fast_hot_low``
     - 26.44596 µA
     - 0.855 V
     - 26.44596 µA
   * - ``slow_mos_fast_passives``
     - 26.71044 µA
     - 0.964 V
     - 26.71044 µA
   * - ``fast_mos_slow_passives``
     - 15.51963 µA
     - 0.816 V
     - 15.51963 µA

Two cases must fail. With the sweep stopped at −6, where every clamp still conducts 1 µS, ``iout`` reads 7 to 16 % high and the test fails at every corner. With the clamps left out, the same sweep is a repeated plain op, and at ``tt``, ``fast``, ``slow_cold`` and ``fast_mos_slow_passives`` both gmin steppings fail before source stepping lands on the operating point, which the test counts as a failure. At ``slow``, ``fast_hot_low`` and ``slow_mos_fast_passives`` Newton converges without help on the schematic, so these three stand as listed misses (strict xfail). A sweep stopped at −9 still came within 0.1 % at every corner in a scratch run of the same deck (7e-5 below the free circuit at ``tt``), so the test catches a release stopped at −6 but not one stopped at −9.

The extracted netlist is where the clamps matter. We ran a plain ``op`` of the core with ``iout`` into 0.9 V on the netlist that ``signoff extract signoff/ptat.toml ptat --to DIR`` wrote, with the sign-off's model header and no options (plain ngspice decks on one core, 2026-12-21, not kept). Gmin and source stepping both failed and the transient op gave 18.41 µA and 26.64 µA of supply at ``tt``, against 19.753 µA and 43.395 µA from the ``dc`` bench on the extracted layout, and 20.04 µA and 63.03 µA at ``fast``, where the operating point is 19.05 µA and 42.53 µA. With the sign-off's options the plain op reached the operating point at both corners through source stepping, at ``fast`` after 66 s.

Supply ramps
~~~~~~~~~~~~

A deck that ramps ``vdd`` and the 0.9 V load together from 0 V over 10 ms, with the clamps at rest and ``tran 100u 20m``, aborted with "Timestep too small" on the extracted netlist at five of the seven corners (the same decks as above). Each failure came where the start-up branch turns the core on, with ``vdd`` at 0.57 to 0.71 V, and named a joint of the ``vptat`` resistor as the trouble node. ``gn`` rises there from 8 mV to 0.38 V within about 50 µs, which a 100 µs step cannot follow. The same deck on the schematic aborted at ``tt`` as well.

.. list-table::
   :header-rows: 1

   * - Setting on the 10 ms ramp
     - Corners run
     - Result
   * - ``tran 100u 20m``
     - all seven
     - aborted at ``tt``, ``fast``, ``slow_cold``, ``fast_hot_low`` and ``fast_mos_slow_passives``
   * - ``tran 100u 20m 0 10u``
     - ``tt``, ``fast``
     - aborted at ``tt``
   * - ``method=gear``, with or without a largest step of 10 µs
     - ``tt``, ``fast``
     - aborted at ``fast``
   * - ``trtol=1``
     - ``tt``, ``fast``
     - aborted at ``tt``
   * - ``gmin=1e-10``, ``rshunt=1e9``, ``itl4=100`` or ``chgtol=1e-16``, one at a time
     - ``tt``, ``fast``
     - aborted at both
   * - ``tran 100u 20m 0 5u``
     - all seven
     - ran, 32 to 36 s a run, and ``iout`` at 20 ms was 19.75268 µA at ``tt``, the ``dc`` bench's figure
   * - ``tran 100u 20m 0 2u`` and ``0 1u``
     - ``tt``, ``fast``
     - ran, in 70 to 167 s

A coarse step can also pass by the luck of where its steps fall, as the ramp into the NMOS diode did at ``tt`` on the schematic, so a step that passes once proves little. The largest step was tried on the 10 ms ramp only. It is a 2000th of the ramp, and the ``startup`` bench's 20 ns on its 10 µs ramp is a 500th.

Supply sweeps from 0 V
~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of ``vdd`` from 0 to 3.6 V in 0.1 V steps, with ``iout`` into 0.9 V and no clamps, ran at ``tt`` on the extracted netlist at 0 and −20 C (the same decks). Without options, gmin and source stepping failed at several points, and ngspice went on from the failed points, so at 0 C the core read as off (``gn`` near 10 mV) from 0.4 to 0.7 V and only came on at 0.8 V. Note that such a sweep ends without an error, and only the warnings in its log show the failed points.

.. list-table::
   :header-rows: 1

   * - Options
     - 0 C
     - −20 C
   * - none
     - source stepping failed at 4 points
     - source stepping failed at 2 points
   * - ``itl1=500 itl2=500``
     - source stepping failed at 2 points
     - source stepping failed at 1 point
   * - ``rshunt=1e12``
     - every point converged, one through true gmin stepping
     - every point converged
   * - both, as signed off
     - every point converged, one through true gmin stepping
     - every point converged

``rshunt`` is the option that the sweep needs. It moved ``iout`` at the top of the sweep by 0.6 nA (3e-5) at 0 C. With both options and the clamps at rest, a sweep in 10 mV steps to 3.6 V ran to its end at 0 and −20 C with the MOS and passive corners of ``tt``, ``slow``, ``fast``, ``slow_mos_fast_passives`` and ``fast_mos_slow_passives``, and every point converged, some through source stepping. The sweeps of ``tests/test_ptat_clamps.py`` on the schematic end within 0.1 % of the ``dc`` bench at the same temperature (18.54737 µA at 0 C and 17.36172 µA at −20 C into the diode, ``make test``, 2026-12-21).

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

Datasheet
---------

The CACE datasheet (``datasheets/ptat.md``) gives every row but the area on the schematic at the seven corners, with ``vptat`` and ``iout`` against temperature at ``tt``, ``slow`` and ``fast``. ``make datasheet BLOCK=ptat`` wrote it on 2026-12-21 (CACE run ``RUN_2026-12-21_13-30-57``, 2.3 minutes on one core), and again with the present templates the same day (CACE run ``RUN_2026-12-21_18-23-59``, 1 minute on 2 cores), which changed nothing on the page but the run's name. At ``tt`` it gives 20.19 µA, a σ/mean of 1.11 % and a slope of 3128 ppm/K. Every figure at every corner equals that of ``signoff sim signoff/ptat.toml dc tempco line startup --schematic --samples 40`` of the same day to the four digits that the page prints, except the σ/mean, 0.0111 against 0.011095, because CACE's data files hold six digits of each sample. The README's Datasheet section describes the sheet and its templates.

Open work
---------

The crossing study (``make crossings BLOCK=ptat``, ``doc/ptat_crossings.rst``) ran the four benches on the extracted layout of the present sizes at all 81 crossings on 2026-12-21 in 28.0 minutes on 2 cores (``taskset -c 2,3``), and every row held at every crossing. The closest is the output current, 22.37 µA at ``ss_m20_3v6_bcs`` against 24 µA. That run used the PTAT benches as they were before KLU and the 100 ns step were added to them. A second run with today's decks (``taskset -c 0,1 make crossings BLOCK=ptat``, the same day, 12.0 minutes) wrote the same report to the last digit.
