Differential LNA
================

The LNA sits behind the piezo transducer of the photoacoustic receiver. It is a fully differential single stage: a wide PMOS input pair with PMOS cascodes on its drains, NMOS loads whose gates the common-mode feedback drives, and a pair of sense resistors from the outputs to a sense node. In differential mode the sense node is a virtual ground, so each output sees R in parallel with the load's output resistance, and the gain is gm1 (R ∥ ro5). In common mode the resistors carry no current and the CMFB amplifier compares the sense node with ``vocm``.

``blocks/lna/lna.py`` builds the schematic from the primitive cells of the catalog and a short bias stack of single devices, and writes ``views/lna.spice`` (the LNA with every subcircuit it uses), ``views/lna.sym`` and ``views/lna.sch``, an xschem schematic that places the primitive symbols and the bias devices with net labels. ``tests/test_lna.py`` netlists that schematic with xschem and holds it equal to the subcircuit. The sizes of the input pair, the cascodes, the loads and the sense resistors come from ``blocks/lna/params.toml``, which the sizing code writes (``make sizing``, ``doc/sizing.rst``). The layout is not drawn yet.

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

The cascodes' well sits on the tail node rather than on ``vdd``. With the well on ``vdd`` their body effect pushes their gate voltage down to about 0.3 V, which no NMOS diode can make, and the tail node is the highest voltage they see.

The bias stack sets the three cascode gates with diode-connected devices. ``pcas`` (the tail mirror's cascode gate) is a PMOS diode fed from two units of the NMOS bias mirror, ``pcasc`` (the input cascodes' gate, about 0.8 V) an NMOS diode fed from a quarter unit of the tail mirror, and ``ncas`` (the NMOS mirrors' cascode gate) an NMOS diode fed through a simple NMOS and PMOS mirror straight from ``ibias``. The last path matters at start-up. If ``ncas`` came from the tail mirror, as it first did, the cascoded NMOS mirror and the tail mirror would hold each other off, and the operating point at the slow, cold corner found that state, with ``ibias`` at 16 V and 0.4 mA of supply current. A CMFB tail of one unit of the tail mirror completes the stack.

The CM loop closes through the loads, the outputs, the sense resistors, the CMFB amplifier and back to ``gl``. The amplifier's diode sits on the side of the sense input, so a rising output common mode raises ``gl`` and pulls the outputs down. Cc from ``gl`` to the sense node is the Miller compensation that the design review asked for, since both nodes move only in common mode.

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
     - ``vos_mv``, the differential input that zeroes the differential output
   * - ``cmrr``, ``psrr``
     - ``cmrr_db``, ``psrr_db`` at 1 MHz, on mismatch samples
   * - ``cmloop``
     - ``cm_pm_deg``, the phase margin of T = H/(1 − H) with H = v(xdut.sense)/v(vocm)
   * - ``startup``
     - ``cm_error_mv``, the output common mode's distance from ``vocm`` after a 10 µs supply ramp

The ``cmloop`` bench reads the loop gain from the closed loop because the sense node lies inside the cell. ``tests/test_lna.py`` compares it once on the schematic at typical with an ideal break at the CMFB amplifier's sense input (a large inductor holding the DC path and a large capacitor injecting the signal). Both gave 83.3° at 11.2 MHz in that test on 2026-12-20.

Results on the schematic
------------------------

.. include:: lna_results.rst
