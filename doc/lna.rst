Differential LNA
================

The LNA sits behind the piezo transducer of the photoacoustic receiver. It is a fully differential single stage: a wide PMOS input pair with PMOS cascodes on its drains, NMOS loads whose gates the common-mode feedback drives, and a pair of sense resistors from the outputs to a sense node. In differential mode the sense node is a virtual ground, so each output sees R in parallel with the load's output resistance, and the gain is gm1 (R ∥ ro5). In common mode the resistors carry no current and the CMFB amplifier compares the sense node with ``vocm``.

``blocks/lna/lna.py`` builds the LNA from the primitive cells of the catalog and the two cells of its bias stack (``blocks/lna/bias.py``). It writes ``views/lna.spice``, the LNA as one flat subcircuit with a device for every drawn unit, ``views/lna.sym``, ``views/lna.sch``, an xschem schematic that places the cells' symbols with net labels, and the layout ``build/gds/lna.gds``. ``tests/test_lna.py`` netlists that schematic with xschem, flattens it through the cells' own subcircuits and holds it equal to ``views/lna.spice`` device for device. The sizes of the input pair, the cascodes, the loads and the sense resistors come from ``blocks/lna/params.toml``, which the sizing code writes (``make sizing``, ``doc/sizing.rst``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - differential input, biased at VICM = 1.2 V by the testbench
   * - ``outp``, ``outn``
     - output
     - differential output, common mode set to ``vocm``
   * - ``vocm``
     - input
     - output common-mode reference, 1.2 V
   * - ``ibias``
     - input
     - 20 µA reference current into the chip
   * - ``vdd``
     - supply
     - 3.0 V to 3.6 V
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
   * - ``xinput``
     - ``dp_pmos_input``
     - input pair, 68 units of 30 µm a side at L = 0.5 µm, well on ``vdd``
   * - ``xcascode``
     - ``dp_pmos_cascode``
     - cascodes, gates on ``pcasc``, well on the tail node
   * - ``xload``
     - ``dp_nmos_load``
     - loads, gates on ``gl`` from the CMFB amplifier
   * - ``xsense``
     - ``res_lna_sense``
     - two rppd resistors from the outputs to ``sense``, ABBA
   * - ``xcc``
     - ``cap_lna_cc``
     - Cc, 1.5 pF from ``gl`` (top plate) to ``sense``
   * - ``xtail``
     - ``mir_pmos_tail``
     - tail, 1:20 from a 50 µA reference, 1 mA
   * - ``xbias``
     - ``mir_nmos_bias``
     - 2:5 from ``ibias``, 50 µA into the tail's reference
   * - ``xcmfb``, ``xcmfb_load``
     - ``dp_pmos_cmfb``, ``mir_nmos_cmfb``
     - CMFB amplifier: PMOS pair comparing ``sense`` with ``vocm``, cascoded NMOS mirror load, output ``gl``
   * - ``xbias_p``, ``xbias_n``
     - ``lna_bias_p``, ``lna_bias_n``
     - bias stack: the CMFB tail and the diodes of ``pcas``, ``pcasc`` and ``ncas``

The cascodes' well sits on the tail node rather than on ``vdd``. With the well on ``vdd`` their body effect pushes their gate voltage down to about 0.3 V, which no NMOS diode can make, and the tail node is the highest voltage they see.

The bias stack (``xbias_p`` and ``xbias_n``, the cells ``lna_bias_p`` and ``lna_bias_n``) sets the three cascode gates with diode-connected devices. Each cell is a row array of the same kind as the primitives, with every device in units of at most 5 µm. ``pcas`` (the tail mirror's cascode gate) is a PMOS diode fed from two units of the NMOS bias mirror, ``pcasc`` (the input cascodes' gate, about 0.8 V) an NMOS diode fed from a quarter unit of the tail mirror, and ``ncas`` (the NMOS mirrors' cascode gate) an NMOS diode fed through a simple NMOS and PMOS mirror straight from ``ibias``. The last path matters at start-up. If ``ncas`` came from the tail mirror, as it first did, the cascoded NMOS mirror and the tail mirror would hold each other off, and the operating point at the slow, cold corner found that state, with ``ibias`` at 16 V and 0.4 mA of supply current. A CMFB tail of one unit of the tail mirror completes the stack.

The CM loop closes through the loads, the outputs, the sense resistors, the CMFB amplifier and back to ``gl``. The amplifier's diode sits on the side of the sense input, so a rising output common mode raises ``gl`` and pulls the outputs down. Cc from ``gl`` to the sense node is a Miller capacitor. Both nodes move only in common mode, so Cc does not load the differential signal, and it splits the CM loop's poles with 1 to 2 pF where a capacitor from ``gl`` to ground would need close to a nanofarad, because each output alone has about 80 kΩ and 0.4 pF in common mode.

Layout
------

.. figure:: lna_layout.png
   :width: 60%

   The LNA as built, drawn from ``build/gds/lna.gds`` by ``make picture``.

The input pair, its cascodes and the loads sit on one vertical axis, and each of the three pair cells is centred on it. The pair cells are placed a quarter turn round, so their Metal3 bars run across the block in two stacks, one at each long edge of the cell. The input pair's lower stack faces the cascodes' upper stack across the pair's n-well ring, and eight Metal4 straps join them, ``xa`` and ``xb`` alternating in pairs (a b b a a b b a) so that both nets see the same straps and the same neighbours. Four more straps, ``outn`` outside and ``outp`` inside, join the cascodes' lower stack to the loads, which sit in their own p+ ring. The cells are the primitive cells as they pass on their own, placed unchanged.

The band above the input pair holds the tail mirror on the left and the NMOS bias mirror with the two bias-stack cells on the right. Both output stubs of the tail mirror feed the input pair's common source, and a Metal4 path from its lower ``s`` bar ties the cascodes' well to the tail. The band below holds the Miller capacitor on the left of the loads and the CMFB amplifier, its mirror load and the sense resistors on the right. ``gl`` and ``vocm`` run along the bottom on Metal5, ``sense`` on Metal5 just above the loads, and the capacitor's top plate comes down to ``gl`` on TopMetal1. Metal5 trunks on the right edge carry ``pcasc``, ``ncas``, ``ctail``, ``vdd`` and ``vss`` between the bands, and rails along the top and bottom carry ``vdd`` and ``vss`` (below). A p+ ring around the whole block is strapped to the ``vss`` rail.

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
     - Edge
   * - ``inp``, ``inn``
     - Metal4
     - left, at the input pair's gate bars
   * - ``vocm``, ``ibias``
     - Metal5
     - left
   * - ``outp``, ``outn``
     - Metal4
     - right, at the cascodes' drain bars
   * - ``vdd``, ``vss``
     - Metal5
     - top and bottom rails

The floorplan code (``luzprim/floorplan.py``) draws every wire on a named net and refuses a layout in which two nets' wires on one metal come closer than its spacing, so a routing slip shows when the layout is built, before LVS. The layout code draws two guard rings (the input pair in an n-well ring on ``vdd``, the loads in a p+ ring on ``vss``). The rings the LNA must have are listed apart in ``blocks/lna/rings.toml``, which no generator writes, and ``make check-rings`` judges them in the built LNA.

The block measures 152.4 µm by 206.9 µm, or 31 520 µm² against the limit of 40 000 µm² (the figure ``lna.area_um2`` of the sign-off run below).

Supply routes
~~~~~~~~~~~~~

Every MOS source sits within 5 mV of its supply pin at every corner on the extracted netlist. The pins are the Metal5 labels at the left ends of the two rails. Each rail is 4 µm wide and drawn on Metal3, Metal4 and Metal5, joined by via arrays over its whole length. A TopMetal1 strip over the rails changed no extracted figure, so the rails stay on the lower metals.

The tail mirror's sources hang on one Metal2 track, 0.4 µm wide, that runs the 45 µm of its row. The track is strapped on Metal3 to Metal5 along its length, with a Via2 every 0.48 µm, and two Metal5 drops, 8 µm wide, bring ``vdd`` down to it from the rail. The bias stack's ``vdd`` bars are fed from the rail at their top ends. On ``vss``, four Metal4 drops tap the loads' source bar along its length, and each of the loads' two source tracks is doubled on Metal3 and Metal4 between the bar stacks. The ``vss`` trunk on the right edge is 2.6 µm wide, and the wires to it from the bias mirror and the bias stack are 1 µm wide, with via arrays onto the trunk and along the cells' own ``vss`` tracks.

In the first layout the tail mirror's sources sat 53 mV below the ``vdd`` pin at tt. The 1.05 mA of the tail came through the 1 µm Metal5 rail (71 µm from the pin, about 6 Ω at the 88 mΩ/sq that the extraction uses for Metal2 to Metal5), a 0.5 µm Metal5 drop (50 µm, about 9 Ω), single Via4, Via3 and Via2 cuts (9 Ω each) and the source track, which was fed at its right end alone (10 Ω end to end). The loads' sources sat 34 mV above the ``vss`` pin, behind a single via stack and the same 1 µm rail.

``luzprim/supply.py`` measures the drop. It lists every MOS device of the extracted netlist that has its drain or its source on a piece of ``vdd`` or ``vss`` (``vdd__N``, ``vss__N``), runs the operating point of the ``dc`` bench on that netlist and prints the largest difference between each pin and such a piece, ``vdd_drop_mv`` and ``vss_drop_mv``. Extraction keeps no order of drain and source, so either end may be the one on the net. A device with both ends on the one net, such as a dummy, carries no current and is left out. ``signoff/lna.toml`` runs the command as the bench ``supply`` at every corner, and the rows ``supply_drop_vdd`` and ``supply_drop_vss`` hold each figure to 5 mV. In the sign-off run of 2026-12-21 below the figures were these.

.. list-table::
   :header-rows: 1

   * - Pin
     - Sources
     - tt (mV)
     - Worst (mV)
     - Worst at
   * - ``vdd``
     - 29
     - 1.884
     - 1.889
     - ``fast``, a unit of the tail mirror
   * - ``vss``
     - 33
     - 2.603
     - 2.618
     - ``fast``, a unit of the bias stack's mirror from ``ibias``

At tt the worst ``vss`` source is a unit of the loads, at 2.603 mV as well. The figures move by less than 1 % over the corners, because the extracted wiring has the same resistance at every corner and every current on the routes is mirrored from the 20 µA of ``ibias``.

``tests/test_supply.py`` checks the command on a small netlist in ``tests/cases/supply``, where ideal sources send 1 mA through 5.05 Ω on ``vdd`` and 0.5 mA through 4 Ω on ``vss``. It reads 5.05 and 2.00 mV and fails the limit of 5 mV, and it reads 4.95 mV and passes with 4.9 Ω. On the LNA the test extracts the layout with ``signoff extract`` and compares the figures at tt with a second method. A second run of the bench puts a 0 V source in series with every source on the supply nets, and a DC solve of each net's extracted resistors, fed with those currents alone, gives the drop at every piece. Both methods gave 1.884 mV on ``vdd`` and 2.603 mV on ``vss`` (``pytest tests/test_supply.py`` on 2026-12-21, 25 s on 2 cores), and the test allows 2 %.

Benches
-------

The benches are xschem testbenches in ``benches/lna/``. ``make`` netlists them into ``build/benches/``, and ``signoff/lna.toml`` names the decks. The LNA instance is ``xdut``, so inner nets read as ``xdut.sense``. Each bench drives the inputs at VICM = 1.2 V, ``vocm`` at 1.2 V and ``ibias`` with 20 µA from ``vdd``, with the 2 pF load between the outputs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - ``dc``
     - ``supply_ma``, the current from ``vdd`` plus ``ibias``
   * - ``ac``
     - ``gain_db`` at 1 MHz, ``bw_mhz`` 3 dB below it, ``flatness_db`` from 100 kHz to 10 MHz
   * - ``noise``
     - ``vn_1m``, ``vn_100k``, input-referred through an ideal balun
   * - ``offset``
     - ``vos_mv``, the differential input at which the differential output crosses zero, found on short DC sweeps of the open loop within ±80 mV
   * - ``cmrr``, ``psrr``
     - ``cmrr_db``, ``psrr_db`` at 1 MHz, on mismatch samples
   * - ``cmloop``
     - ``cm_pm_deg``, the phase margin of T = H/(1 − H) with H = v(xdut.sense)/v(vocm)
   * - ``startup``
     - ``cm_error_mv``, the output common mode's distance from ``vocm`` 10 µs after the end of a 10 µs supply ramp

Every bench but ``startup`` sets a ``.nodeset`` near the operating point, with the supply-side nets given from ``{vdd}``. Without it the first operating point of the extracted LNA took 800 to 2000 Newton iterations, most of them gmin stepping, and 15 to 20 s a run. With it a run takes about 2 s, most of which is ngspice reading the deck, because the kit's mismatch model puts a model card of its own in each of the 341 MOS devices. The nodeset names inner nets as both netlists name them (``xtail_xo`` is the tail mirror's node between its device and its cascode), because ``views/lna.spice`` is written flat with each inner net prefixed by its instance, as the extraction names it. The ``startup`` bench keeps no nodeset, since it judges the way up from zero supply.

The ``offset`` bench finds the differential input at which ``outp`` and ``outn`` cross on the open loop. It sweeps a short window of the differential input in 4 mV steps, first from −4 to 4 mV. A window that holds no crossing moves to the secant estimate from its two ends, rounded to the 4 mV grid, and the next window runs 8 mV either side of it. After at most four moves, or at the edge of ±80 mV, the bench prints an error and no figure. The crossing is interpolated linearly between the two grid points about it. We do that in the control block, since ``meas`` misses a crossing in the first step of a DC sweep. In the sign-off runs of 2026-12-21 below, every clean sample crossed in the first window, and every sample of the planted fault with half the input W (−43.0 to −56.4 mV) in the second.

Each window starts from the nodeset, and each of its points from the one before, so Newton never sees a closed loop. An earlier deck closed a loop around the LNA with a behavioural source of gain 1e4, so that one operating point gave the offset. In the project's CI one sample at ``fast_mos_slow_passives`` had not finished its operating point after 30 minutes, and here a nodeset with ``outp`` and ``outn`` moved by 0.2 to 0.3 V took that sample from 18 to 1414 Newton iterations through gmin stepping. The next deck swept the whole span from −80 to 80 mV in 4 mV steps, 41 points and about 100 Newton iterations a run. 4 mV steps put each crossing within 1 µV of 2 mV steps at 42 runs over the 7 corners, the planted fault's included (the sign-off's saved decks of 2026-12-21 rerun with each step by a scratch script, which is not kept). The windows use the same grid, so the bench reads each crossing between the same two points as that sweep did. ``tests/test_lna.py`` runs both on 40 mismatch samples at ``tt`` and at ``slow`` on the schematic and holds them within 0.01 mV, and the comparison after extraction follows below.

The ``startup`` bench ramps ``vdd`` and the bias reference together in 10 µs and reads the output common mode at 20 µs. On the schematic the common mode is within 0.1 % of its value at 60 µs by 3.5 µs after the ramp at every corner, in scratch runs of 2026-12-21 that are not kept. The bench ran to 60 µs with the sparse solver before, and ``tests/test_lna.py`` holds the two figures within 1 % at every corner on the schematic. It now runs with KLU, which halves a run on the extracted LNA. The kit's own ngspice set-up warns that KLU does not yet work for every simulation, and in the ``offset`` bench it took 112 Newton iterations for a clean sample's first window against 21 with the sparse solver, so only this bench uses it, where the comparison covers every corner. The step stays at 20 ns. At 100 ns the extracted LNA ran three times faster at ``slow``, but four of the seven corners stopped with a time step too small during the ramp. In scratch runs of 2026-12-21 on the extracted LNA, 40 ns stopped the same way at ``tt`` and moved the figure by up to 1.5 % at the other corners, and 100 ns with Gear integration stopped at six of the seven.

The ``cmloop`` bench reads the loop gain from the closed loop because the sense node lies inside the cell. ``tests/test_lna.py`` compares it once on the schematic at typical with an ideal break at the CMFB amplifier's sense input (a large inductor holding the DC path and a large capacitor injecting the signal). Both gave 83.3° at 11.2 MHz in that test on 2026-12-20.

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

Two more changes to the decks were tried on the saved decks of the clean-clone CI run of 2026-12-21, rerun alone in ngspice on one core, and neither was kept. Saving only the vectors that a bench reads (``save outp outn vdiff`` and the like) moved no run by more than the scatter between repeats, about 0.2 s. KLU, which halved the startup transient, took 20 to 108 s instead of about 2 s for the operating point of some ``cmrr`` and ``offset`` samples, and it gave the same figures within 0.00001 mV and 0.0002 dB where it did finish. Of the 1.24 s that ngspice takes to read a deck before its first analysis, 0.28 s is the kit's model libraries and the rest grows with the device count. Without the 52 dummies the run took 0.2 s less. The input and cascode units are 30 µm wide, below the rows' latch-up bound of about 37 µm, and units at that bound would remove about 30 of the 341 devices, some 0.1 s a run, so the layout was left as it is.

signoff gives each planted fault an equal share of its ``-j``, which defaults to the cores, so with six faults on 2 cores each fault ran with one job and the faulted offset row ran alone on one core for nine minutes after the other five faults had ended. ``make signoff`` therefore runs every configuration with ``-j 12`` (or the core count, where it is larger), which gives each of the LNA's faults two jobs. On 2 cores the kernel shares them among the runs while more than two are going, and the work done is the same. ``taskset -c 0,1 signoff run signoff/lna.toml -j 12`` took 904 s on 2026-12-21 (``spec`` 518 s, ``faults`` 386 s), with the same verdicts as before and helpers' work on other cores of the machine. In the clean-clone CI run of the same day (``.ci/run`` under ``taskset -c 0,1`` with an empty HOME) the LNA's sign-off took 876 s (``spec`` 518 s, ``faults`` 359 s), the same rows were met, the same five fault entries were caught, and ``load_drain_short_gain`` stayed open.

Results after extraction
------------------------

Every binding row holds at all seven corners on the netlist that Magic extracts with wiring resistance and capacitance. The tightest margins are the gain at ``slow_mos_fast_passives`` (21.87 dB, 1.87 dB above the limit) and the bandwidth at ``slow`` (17.06 MHz, 2.06 MHz above). On the schematic the same rows gave 17.61 MHz and 21.45 dB at the same corners. The offset sigma at typical is 0.359 mV after extraction against 0.320 mV on the schematic, a factor of 1.12, in the ``make check-offset`` run of 2026-12-21 on that sign-off's values (the limit is a factor of 1.5). The stretch row for flatness stays unmet at 0.83 to 1.17 dB, as the sizing predicted (``doc/sizing.rst``).

The crossing study (``doc/crossings.rst``) runs the ``dc``, ``ac``, ``noise`` and ``cmloop`` benches at all 81 crossings of the specification's ranges on the extracted LNA, and no crossing missed a binding row in its run on the present layout (``taskset -c 0,1 make crossings BLOCK=lna`` on 2026-12-21, 12.7 minutes on 2 cores). The lowest bandwidth is 17.06 MHz at ``slow``, and the lowest CM phase margin 81.99° at ``fast_hot_low``. The datasheet (``datasheets/lna.md``, from ``make datasheet`` with CACE) gives the same rows on the schematic with a Bode plot and a noise plot.

The datasheet also reports two figures that the specification does not bound, the output swing and the input common-mode range. The swing is the peak differential output amplitude at 1 MHz where the gain has fallen by 1 dB, found on transients of rising input amplitude. The range runs between the lowest and highest VICM at which the 1 MHz gain stays within 1 dB of its value at 1.2 V. The schematic's figures below come from ``make datasheet`` on 2026-12-21 (CACE run ``RUN_2026-12-21_12-11-48``, 12.5 minutes on 2 cores), which gave every figure of the page as its run of that morning did. The figures after extraction come from ``make datasheet-extracted`` on 2026-12-21, which ran copies of the two templates (``benches/lna_extracted``) with ``signoff sim`` on the R/C-extracted layout at every corner and took 24 minutes on 2 cores. ``make datasheet`` puts both on the datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Netlist
     - tt
     - Least, at its corner
     - Greatest, at its corner
   * - output swing (V, peak differential)
     - schematic
     - 1.379
     - 1.194 (``fast_hot_low``)
     - 1.528 (``slow_cold``)
   * - 
     - extracted
     - 1.422
     - 1.228 (``fast_hot_low``)
     - 1.565 (``slow_cold``)
   * - lowest VICM (V)
     - schematic
     - 0.5105
     - 0.3825 (``fast``)
     - 0.6946 (``slow_cold``)
   * - 
     - extracted
     - 0.5290
     - 0.3997 (``fast``)
     - 0.7138 (``slow_cold``)
   * - highest VICM (V)
     - schematic
     - 2.308
     - 1.932 (``slow_cold``)
     - 2.67 (``fast_mos_slow_passives``)
   * - 
     - extracted
     - 2.259
     - 1.883 (``slow_cold``)
     - 2.621 (``fast_mos_slow_passives``)

On the first layout, whose supply routes dropped 53 mV, the range after extraction at tt was reported as 0.581 to 2.196 V, and we did not rerun that layout. The high end of the present layout still sits 49 mV below the schematic's. About half of that lies on the ``tail`` route, not on a supply route. At the operating point at tt on the extracted netlist, the tail mirror's output sits 24 to 26 mV above the input pair's sources, so the mirror runs out of headroom that much lower in VICM (a scratch deck on 2026-12-21, not kept).

The swing is set by the input pair. At tt the DC transfer curve levels off at ±1.81 V of differential output once the tail current is steered to one side, and a sine of about 105 mV at the input is 1 dB down in its fundamental. The slope of that curve is already 1 dB down at about half that input, so a compression point read from the slope would come out at half the input. The low end of the range is where the input pair leaves saturation, since at tt its drain-source voltage reaches its saturation voltage at a VICM of 0.507 V. The high end is where the tail mirror runs out of headroom. The tail's cascode leaves saturation first, at a VICM of 1.77 V, but costs no gain, because the mirror device below it still sets the current. That device reaches its saturation voltage at 2.12 V, and at the 1 dB point its current is 14 % below its value at 1.2 V. These figures come from DC sweeps at tt of the differential input and of VICM, the latter with each device's saturation voltage, run as scratch decks on 2026-12-21 and not kept.

Because the first device to leave saturation misplaces the high limit by nearly a factor of 2, ``tests/test_datasheet.py`` checks the range against the DC gain instead. It reads the tt figures back from ``datasheets/lna.md`` and reruns each in ngspice on the schematic at tt by a second method. The swing is compared with the fundamental of a sine through the DC transfer curve, which gave 1.385 V against 1.379 V on the page, within 10 %. The range is compared with the VICM at which the DC gain, from two DC sweeps of VICM with the inputs 1 mV apart in either sense, is 1 dB down from its value at 1.2 V. That gave 0.5102 and 2.308 V against 0.5105 and 2.308 V, within 50 mV. Both tests together took about 20 s on 2 cores on 2026-12-21 (``pytest tests/test_datasheet.py``). The tolerances keep out a figure off by a factor of 2, a swapped pair of limits, and a swing read as rms or peak to peak. The same test compares the range after extraction with the DC gain on the netlist that ``signoff extract`` writes, which gave 0.5291 and 2.260 V against 0.529 and 2.259 V on the page (about 30 s on 2 cores on 2026-12-21). The swing after extraction has no second method.

.. include:: lna_results.rst

Planted faults
--------------

Each planted fault is a patch under ``tests/faults/`` that touches one instance in ``blocks/lna/lna.py``, and ``signoff run signoff/lna.toml`` applies it to a copy of the project. Side A of the input pair at half its W fails the offset row, with |mean| + 3σ of 56.9 mV at ``slow``. The opened gate of the cascodes' side A and a Metal1 box from one load unit's drain to its source both fail LVS. The input pair's ring without its left strip makes ``make check-rings`` report the ring as open. With the straps and drops over the tail mirror's source track left out (``tail_strap_removed``), the row ``supply_drop_vdd`` fails with 45.7 to 46.0 mV over the corners. These figures come from ``signoff run signoff/lna.toml --only faults`` on 2026-12-21 (27 minutes on 2 cores), in which every fault but the load short's gain entry was caught. The load short does not fail the gain row. signoff cannot extract that layout, since ``outn`` then lies on the substrate net, and on the schematic the short leaves 22.38 dB of gain at typical, because the CMFB saturates with ``gl`` near 0.07 V and ``outp`` alone keeps the swing. That entry stays on the pending list.
