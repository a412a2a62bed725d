LNA sizing
==========

The LNA is sized in Python from the specification and from gm/ID tables that we sweep from the kit's PSP models. The sizing picks the input pair, the loads, the cascodes and the sense resistors, and the catalog draws the LNA's pair and resistor cells from its result, so a change of the specification or of the tables reaches the layout, the netlists and the symbols in one ``make``.

The tables
----------

``make tables`` runs ``luzprim/sizing/sweep.py``, which sweeps ``sg13_hv_nmos`` and ``sg13_hv_pmos`` at W = 10 µm in ngspice, one run per core and one thread per run. Each curve is a VGS sweep from 0.30 to 1.80 V in 10 mV steps at one L (0.45 or 0.5, 0.7, 1, 2 and 4 µm) and one VDS (0.3, 0.6 and 1.2 V), with the source on the body. There is one table for each device, MOS corner (``tt``, ``ss``, ``ff``) and temperature (−20, 27 and 85 C), 18 in all under ``tables/``. Every row holds ID/W, gm/ID, gds/ID, the gate and drain capacitances per width and the drain noise current density per width at 100 kHz and 1 MHz. The capacitances come from AC admittances, so they hold overlap and junction capacitance too. CI does not sweep the tables.

``luzprim/sizing/gmid.py`` looks a point up by gm/ID or by ID/W on one curve, then interpolates linearly in L and in VDS. A point outside the table raises an error that names the axis and its range, and nothing is extrapolated. Between two table lengths the lookup is a straight line where the figures fall roughly as a power of L, so there gm/ID can be off by about 1 % and the noise by about 3 %. The LNA's devices all sit at table lengths.

The half circuit
----------------

Each half of the LNA is the input PMOS (gm1), its PMOS cascode (gm3), the NMOS load (gm5, gds5) and the sense resistor R to the sense node, which is a virtual ground in differential mode. The output node carries half the differential load (4 pF for the 2 pF between the outputs), the drain capacitances of the cascode and the load, and 0.1 pF of wiring. We write

- the output conductance as 1/R + gds5 plus the cascode's output conductance gds3 gds1/(gm3 + gds3 + gds1),
- the gain as gm1 times the share of its current that the cascode passes up, over the output conductance, taken at 1 MHz through the output pole,
- the input-referred noise as √2 times the drain noise of the input and load devices and the resistor's 4kT/R, referred through gm1, which is equation (2) of the photoacoustic paper (A 0.15 μVrms Super-Sensitivity Photoacoustic Imager Based on Coherent Detection for Deep in-Vivo Imaging, Section IV-A) with the model's own noise densities in place of 4kTγ/gm.

The sense resistor is two ``rppd`` units of 1 µm width in series, and its value at each corner follows the kit's model card, with the corner's sheet resistance and the temperature coefficients of the body and the heads. The resistor corners are what set the two limiting cases. Gain is lowest at ``slow_mos_fast_passives`` (slow MOS at 85 C with the low-resistance corner), and bandwidth is lowest at ``slow`` (the same MOS with the high-resistance corner).

The devices sit at the table's VDS of 0.6 V for the input device and its cascode and at VOCM = 1.2 V for the load. The load runs at a gm/ID of 4 at typical, which keeps gm5 near a quarter of gm1 and the load's noise small.

Choosing the sizes
------------------

The tail is 1 mA at the middle trim code. For each input width from 1080 to 6000 µm a side (units of 30 µm, the widest the tie rows allow at a round number), the sizing sets R where the gain margin at the worst corner equals the bandwidth margin in dB, and it takes the narrowest width at which both reach 1 dB, with the noise, the supply at the highest trim code and a rough area estimate inside their rows. The area estimate scales the pair cells drawn so far and adds 30 % for rings and routing, so it is only a guide until the LNA is laid out.

The monitor trims the tail so that gm1 stays at its typical value. The sizing finds the tail that restores typical gm1 at every corner, rounds it up to 10 µA and takes that as the highest trim code, and the supply row is checked there. The tables put this at 1.22 mA whatever the input width, because gm/ID falls with temperature by about the same factor from weak to moderate inversion. A first estimate from the half-circuit probe for a pair of about 3000 µm was 1.2 mA, and the supply at 1.22 mA is still 1.421 mA against the 1.5 mA row.

The first estimate of about 3000 µm a side came from a half-circuit probe made before the tables existed. With the tables, 2040 µm already gives the gain and bandwidth rows more than 1 dB at their worst corners, and a wider pair adds only a few tenths of a dB, so the sizing takes 2040 µm.

The flatness row
----------------

The flatness stretch row asks for the gain to stay within 0.5 dB of its 1 MHz value from 100 kHz to 10 MHz. For one pole, this needs a bandwidth of 28.47 MHz. The sizing records three attempts at the widest input pairs that fit the area estimate, each with R set so that the worst corner just reaches that bandwidth. In all three the gain at ``slow_mos_fast_passives`` is near 17.8 dB, 2.2 dB short of the gain row, because the wider pair adds drain capacitance as fast as it adds gm1. We therefore treat the flatness row as out of reach at this supply current. It stays measured and printed as unmet, and the figures are in the result below.

Checks against simulation
-------------------------

``tests/test_sizing.py`` builds the half circuit of the sizing in ngspice (``luzprim/sizing/bench.py``) with the kit's models, the real ``rppd`` resistors and the bodies of the PMOS devices on the supply. Slow servos hold the output at VOCM and the input device at its table VDS, and open above a few hertz. At ``tt``, ``slow_mos_fast_passives`` and ``slow`` the test holds gm1, gm5, the noise at 1 MHz, the gain and the bandwidth within 15 % of the sizing. ``tests/test_gmid.py`` compares the tables with fresh ngspice runs at a table length within 2 % for gm/ID and 5 % for the noise.

Result
------

``make sizing`` writes the page below, including its own run of the half circuit.

.. include:: sizing_result.rst
