Design review
=============

This is the project's own record of the faults found in the plan and in the first landing, each with the test or run in this project that covers it. The plan was changed for each of the nine findings of the first review (Design review of the plan), and a second review added five cases. A review of the first landing found two faults in the differential pair, numbered 15 and 16, and a review of the LNA landing found the faults in its last section. A review of the monitor plan, one of the PTAT landing and one of the filter and switch plan follow. So far we have built the library base, the primitives (the common-centroid differential pair ``diff_pair``, the cascoded current mirror ``mirror``, the guard ring ``guard_ring``, the resistor and capacitor arrays and ``device_rows``), the LNA, the PTAT core and the ring-oscillator probe (with the primitive ``stage_rows``), each laid out whole and signed off after R/C extraction. Where the test or run for a finding does not exist yet, its row says so and names the part that will build it.

First review
------------

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 3 8 30 27 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - serious
     - With the CM capacitor from the load gates to VSS, each output has about 80 kΩ and 0.4 pF in common mode, so the output pole is near 5 MHz and 45° of margin would need 0.7 nF or more.
     - A Miller capacitor Cc of 1 to 2 pF from the load-gate node to the sense node. Both nodes move only in common mode.
     - Done. The LNA places Cc (``cap_lna_cc``, 1.52 pF) from ``gl`` to ``sense``, and the ``cmloop`` bench gives the row ``cm_phase_margin`` 80.1° at its worst corner (``fast``) on the extracted LNA in the ``signoff run signoff/lna.toml`` of 2026-12-20 (``doc/lna.rst``).
   * - 2
     - serious
     - The ``cmloop`` bench broke the loop with an inductor at the sense node, which lies inside the extracted cell. A deck may probe an inner net but not insert into it, so the row could never run.
     - Drive ``vocm`` with AC, probe ``v(xdut.sense)`` and take T = H/(1 − H). On the schematic at typical this is compared once with an ideal loop break, and the phase margins must agree within 5°.
     - Done on the schematic. The ``cmloop`` bench drives ``vocm`` and probes ``xdut.sense``, and ``tests/test_lna.py`` runs it against an ideal break at the CMFB amplifier's sense input at typical. Both gave 83.3° at 11.2 MHz.
   * - 3
     - serious
     - At ``slow_mos_fast_passives`` (slow MOS, 85 C, ``rppd`` at its low corner plus its temperature coefficient) R falls to 1.82 kΩ and gm1 to about 5.6 mS, so the gain is 19.8 dB against the 20 dB limit.
     - Size for gm1 of at least 6.9 mS at typical (about 1000 µm a side). The sizing code checks gain at the low-R corner and bandwidth at the high-R corner, with the resistor TC, ro5, the cascode divider and the extracted output capacitance.
     - In part. The sizing code (``luzprim/sizing/lna.py``, ``doc/sizing.rst``) checks gain at every corner, lowest at ``slow_mos_fast_passives``, and bandwidth, lowest at ``slow``, with the rppd corners and temperature coefficients, ro5, the cascode divider and the drain capacitances. ``tests/test_sizing.py`` compares it with ngspice on the half circuit at typical and at both limiting corners, within 15 %. After extraction the rows ``gain`` and ``bandwidth`` hold at all 7 corners, lowest at ``slow_mos_fast_passives`` (21.86 dB) and ``slow`` (17.09 MHz), in the ``signoff run signoff/lna.toml`` of 2026-12-20.
   * - 4
     - serious
     - The kit's PCells draw no body tie, so a MOS primitive alone breaks LU.a (PMOS) or LU.b (NMOS) and its bulk floats in LVS. The centre of a 55 µm input array would be about 27 µm from its ring.
     - Each MOS primitive draws its own tie rows, so that no diffusion is more than 20 µm from a tie, and has its body as a port on metal. Rings are extra guards.
     - Built and run for the differential pair. DRC and LVS of each pair cell alone in ``signoff/primitives.toml`` pass on ``dp_pmos_small``, ``dp_pmos_input`` (the LNA input size from the sizing), ``dp_nmos_load`` (W/L of 20 at L = 2 µm), ``dp_pmos_cascode``, the widest pairs ``dp_pmos_widest`` and ``dp_nmos_widest`` (37.0 µm units at L = 10 µm) and ``dp_pmos_odd_rows``. The mirror cells ``mir_pmos_tail`` (the LNA's tail, 1:20), ``mir_nmos_bias`` (the LNA's bias mirror), ``mir_nmos_cmfb`` (the CMFB amplifier's load), ``mir_pmos_1to1`` and ``mir_nmos_1to4`` draw their tie rows through the same code and pass DRC and LVS there too. The whole LNA, with these cells placed unchanged, passes the kit's DRC (LU.a and LU.b included) and LVS in ``signoff/lna.toml``.
   * - 5
     - serious
     - The ring check looped over the rings that the generators recorded. A ring that was never drawn left nothing to check, so the check passed, and a gap closed by an abutting tap passed too.
     - The required rings are listed in the block's committed parameter set, apart from the generator. The check fails on a required ring not found, an empty list, or a missing list or GDS, and selects ring shapes by Activ with the ring's own implant.
     - Built for the primitive ring cells. ``luzprim/rings.py`` reads the required rings from ``rings/primitives.toml``, which is kept apart from the generator, and ``tests/test_rings.py`` covers an absent ring, a one-grid gap, a gap closed only by a tap of the other implant, a ring that closes but is not tied, two rings of unequal size in both orders, an empty list and a missing or garbled list or GDS, each failing as it should. The planted gap in the input pair's ring is a ``[[fault]]`` of ``signoff/primitives.toml``. The LNA's own list is ``blocks/lna/rings.toml``, and ``make check-rings`` judges it in the built LNA in every CI run. There a loop only counts when its hole holds no other device, because the p+ ring around the whole block also encloses the loads, and ``tests/test_rings.py`` covers an inner ring cut inside a closed outer ring.
   * - 6
     - serious
     - The kit draws its 3 nm length mismatch once per device instance. One instance per side with many fingers gave σ(Vos) of 1.7 to 1.9 mV over 40 seeds, against 0.3 mV for the same pair split per finger as extraction writes it, so schematic and layout disagreed about 5.5 times.
     - Netlists write one device per drawn unit, and the offset budget counts 1.24 mV/√N per side.
     - Done. Every netlist writes one device per unit with ``ng = 1``, and ``tests/test_diff_pair.py`` tests it for the pair. After extraction the offset row gives |mean| + 3σ of 1.21 mV at worst over 40 samples (``fast``), and ``make check-offset``, which ``.ci/run`` runs after the sign-off, compares the sigma at typical on the schematic (0.320 mV) with the extracted one (0.359 mV), a factor of 1.12 against the limit of 1.5, on 2026-12-20. Its reader and limit have tests in ``tests/test_offset.py``.
   * - 7
     - serious
     - The locked rows imply about 390 runs on the RC netlist and about 290 more for the planted faults, near 40 minutes on 2 cores before DRC, LVS, extraction and the build. That leaves little of the hour CI is allowed.
     - A time budget table in the plan (section CI time). The offset deck is one operating point, unit devices are as wide as matching allows, and the first LNA sign-off in CI is timed on 2 cores. Corners and samples are never cut to fit.
     - Timed. The first sign-off of the extracted LNA took 125 CPU minutes, because every first operating point needed 800 to 2000 Newton iterations. The benches now give a ``.nodeset`` near the operating point, from ``{vdd}`` for the supply-side nets, and the offset bench found the offset in one operating point, which brought the run to 24 CPU minutes with every corner and sample kept. That one operating point closed a loop of gain 1e4 around the LNA, and in the project's CI one sample had not converged after 30 minutes, so the offset bench now sweeps the open loop from −80 to 80 mV in 4 mV steps (about 100 Newton iterations, 3.4 s a run against 2 s). signoff runs a planted fault's rows on one worker, so the fault with half the input W, which runs the offset row, costs about 280 such runs in a row. A clean clone's ``.ci/run`` on 2 cores (``taskset -c 0,1``, an empty HOME) took 991 s on 2026-12-20, before the planted faults were added, and their check took 635 s of a later 2-core run the same day. With the sweep the same run took 2263 s on 2026-12-21, of which the LNA's spec check took 1070 s and its faults check 975 s; the project's CI, whose one run with the loop took 2685 s with a 30-minute stop in it, has been slower than this machine by about a tenth.
   * - 8
     - moderate
     - The planted faults were patches in shared generators. A strap in ``diff_pair`` shorts every pair, not one load, and ``diff_pair`` could not change one side's W, so the W fault would crash the build, which signoff counts as no catch.
     - Every patch touches one instance in ``blocks/lna/lna.py``, and ``diff_pair`` takes an optional unit W for side A.
     - In part. ``diff_pair`` takes ``w_a`` for side A alone, and ``tests/test_diff_pair.py`` checks that it changes side A only. The cell ``dp_pmos_narrow_a`` (side A at half width) passes DRC and LVS in ``signoff/primitives.toml``, and ``tests/test_centroid.py`` measures such a pair as common-centroid. The faults are ``[[fault]]`` entries of ``signoff/lna.toml``, each a patch under ``tests/faults/`` that touches one instance in ``blocks/lna/lna.py``. The halved W fails ``spec:offset`` (−56.9 mV at ``slow``), the opened cascode gate and the load short fail ``lvs``, and the gap in the input pair's ring makes ``make check-rings`` print ``is open``. The load short's second entry, against ``spec:gain``, is not caught and is listed in ``signoff/pending``: signoff refuses to extract a layout whose port ``outn`` lies on the substrate net, and on the schematic the same short leaves the gain at 22.38 dB, above the 20 dB limit, because the CMFB saturates and ``outp`` alone keeps the swing.
   * - 9
     - moderate
     - The gain flatness stretch row (±0.5 dB to 10 MHz) needs a −3 dB bandwidth of 28.6 MHz. The plan put that at gm1 near 10 mS at slow and a tail above 2 mA, beyond the 1.5 mA supply limit.
     - The row is expected to stay unmet. It is measured and printed every run, with the analysis.
     - In part. The sizing code records three attempts at the widest input pairs within the area estimate, and each leaves about 17.8 dB of gain when the bandwidth reaches the 28.47 MHz the row needs (``doc/sizing.rst``). On the schematic the row ``flatness`` from the ``ac`` bench reads 0.77 to 1.11 dB over the corners, and it is printed as unmet.

Second review
-------------

The cases of the second review were found by reading the plan and the specification, and none was simulated. Cases 1, 2 and 4 have been run here since: the ring check on the built LNA in CI, the crossing study, and DRC and LVS of the cascode cell ``dp_pmos_cascode``. For a part that is not built yet, the rule below is the part's requirement until it is built, and the pending row of the part names the case.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 3 32 10 55

   * - Case
     - Failing case
     - Status
     - Rule kept for it
   * - 1
     - CI never runs the ring check on the built LNA. A gap in the input pair's ring passes DRC, LVS and every row, because the pair has its own ties, and the planted gap then fails on a ring that was already broken.
     - done
     - ``.ci/run`` runs ``make check-rings`` on the freshly built primitive ring cells and on the built LNA, whose rings are listed in ``blocks/lna/rings.toml``, and fails on either, before signoff's faults check plants the gap. The fault ``ring_gap`` of ``signoff/lna.toml`` then leaves the left strip out of the LNA's input-pair ring, and the faults check runs the clean ring check first.
   * - 2
     - The crossing study ran only the ``dc`` bench, which reads supply current, so gain, bandwidth, noise and CM phase margin are read only at the seven corners. Fast MOS with slow passives at 85 C could lose 1.8 % of bandwidth and fall below 15 MHz unseen.
     - done
     - ``make crossings`` runs ``dc``, ``ac``, ``noise`` and ``cmloop`` on the extracted LNA at all 81 crossings, outside CI, and ``doc/crossings.rst`` gives every crossing. No crossing misses a binding row. In the study of 2026-12-20 the lowest bandwidth was 17.09 MHz at ``slow`` and the lowest CM phase margin 79.93° at ``ff_m20_3v0_bcs``, which is not one of the seven corners. On the present layout, with the wider supply routes (``make crossings BLOCK=lna`` on 2026-12-21), they are 17.06 MHz at ``slow`` and 81.99° at ``fast_hot_low``.
   * - 3
     - Trimming gm1 back to typical at slow, 85 C takes the tail from 1.20 to at least 1.35 mA and the total to 1.55 mA or more, over the 1.5 mA supply limit, while the ``dc`` bench at 20 µA still passes.
     - in part
     - The sizing code finds the tail that holds gm1 at its typical value at every corner, 1.22 mA, takes it as the highest trim code and checks the supply row there (1.421 mA). The trim itself is listed under ``block:bias_trim``.
   * - 4
     - ``diff_pair`` always drew a shared source strap. Used for the cascodes M3 and M4, whose sources are the separate drains of M1 and M2, it would short those drains and lose the signal, while the cell alone stays clean in DRC and LVS.
     - fixed
     - ``diff_pair`` takes ``sources = "separate"``, which gives each side its own source port (``sa``, ``sb``) and never shares diffusion between A and B. The cell ``dp_pmos_cascode`` is in ``signoff/primitives.toml`` and passes DRC and LVS. Tests in ``tests/test_diff_pair.py`` check its ports and that A units are on ``sa`` and B units on ``sb``.
   * - 5
     - The flatness row was given up on a fixed gm/ID of about 10. At 0.6 mA a side, 10 mS needs a gm/ID of 16.7, still below the weak-inversion limit, at about 5000 µm a side and about 34 500 µm² for the LNA, inside the area limit and at the same supply current.
     - done
     - The sizing code sweeps the input width up to the area estimate, with R lowered until the worst corner reaches 28.47 MHz, and records three attempts (``doc/sizing.rst``). Each leaves about 17.8 dB of gain at ``slow_mos_fast_passives``, so the row is out of reach at this supply current and stays printed as unmet.

Review of the first landing
---------------------------

The first landing was run from a clean clone, and a draw of pair parameter sets at random and at the edges of the accepted ranges went through the kit's DRC and LVS. Two faults came out of it.

.. list-table:: Findings of the review of the first landing
   :header-rows: 1
   :widths: 3 8 30 27 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 15
     - serious
     - ``diff_pair`` bounded the unit W at 38.6 µm by the tie row below the middle of a finger only. A point just above the middle lies (0.7 + W + 2.3)/2 µm from both tie rows, 20.8 µm at W = 38.6 µm, and the kit's deck reported LU.a on PMOS pairs of 38.6 and 37.5 µm at L = 10 µm. The README said wrongly that the deck has no LU.a.
     - ``mos_array.width_limit`` bounds every finger by both tie gaps, (gap below + W + gap above)/2 ≤ 20 µm, which gives 37.0 µm for the pair. Every MOS primitive draws its rows through ``mos_array`` and takes the same bound. The README now says that the deck checks LU.a.
     - ``tests/test_diff_pair.py`` builds 37.0 µm and refuses 37.01 µm for ``w`` and ``w_a`` and both device types, and refuses each of the four flagged parameter sets with a message naming LU.a. The widest pairs of each type at L = 10 µm are in the catalog, and the kit's deck passes them on every CI run. A probe outside the catalog, drawn around the parameter check at 37.01 µm and L = 10 µm, failed LU.a for PMOS and passed the deck for NMOS, so the NMOS bound rests on the generator alone.
   * - 16
     - moderate
     - Side A and side B nets had unequal neighbours. The Metal3 bars ran ``da, s, db, ga, gb`` at both ends, so ``db`` lay beside ``ga`` along the whole array. In ``dp_pmos_input`` the coupling from ``da`` to ``gb`` was 3.7 fF and from ``db`` to ``ga`` 9.2 fF.
     - The bars run ``ga, da, s, db, gb`` (``ga, da, sa, sb, db, gb`` for separate sources) outward from the array at the left end and in the reverse order at the right end, and the tracks of odd rows take the reverse order of even rows. With an even row count every net of side A has the same neighbours as its twin.
     - Tests in ``tests/test_diff_pair.py`` read the drawn bars and tracks back and check the mirror-symmetric order in both source forms. ``doc/diff_pair_couplings.md`` holds the extracted couplings of every catalog pair, where ``dp_pmos_input`` (now 2040 µm a side, from the sizing) gives 2.37 fF against 2.33 fF. The bars of a pair also run the full height of the array, because a bar that spans only its own tracks came out 2.8 µm longer for ``da`` than for ``db`` and left the load pair's drain-to-body twins 10 % apart. The twins agree within 10 % or 0.3 fF in every pair with an even row count and equal widths. The misses are ``dp_pmos_odd_rows`` (drain to body, 4.04 against 2.71 fF), whose middle row has no twin row, and ``dp_pmos_narrow_a``, whose side A is half width on purpose.

Review of the LNA landing
-------------------------

The LNA landing was run again from a clean clone on 2 cores, its extracted netlist was simulated with a second deck, and new parameter draws and broken rings went through the checks. The figures held, and the findings below came out of it.

.. list-table:: Findings of the review of the LNA landing
   :header-rows: 1
   :widths: 10 30 30 30

   * - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - Load short's gain entry
     - The pending row said that the load short leaves the gain at 22.38 dB, so the gain row would not catch it. That holds at ``tt`` only. With ``outn`` tied to ``vss`` the gain at ``slow`` is 17.3 dB, because the side-B cascode and input device sit near triode. Only the extraction stands in the way, since signoff does not extract a layout whose port lies on the substrate net. The patch's Metal1 box also broke M1.b, so DRC caught the ``lvs`` entry too.
     - The pending row is a ``tool:`` row that quotes what signoff prints and names the test that stands in. The box now spans the unit's two Metal1 stripes a quarter of the way up, clear of the track pads.
     - ``tests/test_lna.py::test_load_drain_short_gain_at_each_corner`` runs the ``ac`` bench on the schematic with the short. The gain is 17.32 dB at ``slow`` (23.05 dB clean) and 22.38 dB at ``tt`` (23.40 dB clean) in ``make test`` on 2026-12-21. ``signoff run signoff/lna.toml --only drc,lvs`` on a copy with the patch applied passed DRC and failed LVS with "the ports outn and vss are shorted".
   * - Ring check
     - Six broken rings passed ``luzprim rings``: a side with no contacts, one contact left of 396, a flat NMOS butted inside the ring, an ``rppd`` inside it, GatPoly across one side, and the LNA with the Via1 from the input pair's ring to ``vdd`` removed and a Metal1 ``vdd`` text placed on the ring.
     - The ring's diffusion is Activ of its implant not under GatPoly. Any Activ, poly resistor or MIM in the hole is another device, and Activ is split by implant, well and gate before it is merged. A ring is tied only when every label of its net lies on the metal it reaches. Every stretch of ring Activ must lie within 6 µm of a Cont (LU.d, LU.d1).
     - ``tests/test_rings.py`` draws all six cases (``tests/cases/ring_review.py``), and each fails. Contact gaps of 12.00 and 12.01 µm, each device type inside and outside the hole, and two loops in both orders are cases too. A Cont with no metal over it still counts toward the 6 µm, as in the kit's deck, and that case is a listed miss.
   * - Ring spacing and mirror ratios
     - An n-well ring at 0.27 µm around a resistor array failed NW.f, and a substrate ring at 0.27 µm failed pSD.b. A substrate ring around a capacitor array raised ``StopIteration``. The README said that two mirror rows take any ratio, but 1:3 and 3:5 were refused.
     - ``guard_ring.least_spacing`` takes the least spacing from the layers of the cell inside and refuses a closer ring with the rule's name: 0.30 µm (NW.f) and 0.49 µm (pSD.b) around a resistor array, 0.27 µm (TGO.b) around MOS cells. A ring that would share a body the cell does not have is refused with a ``ValueError``. A mirror refusal names the fewest units at the same ratio that the rows can draw (2:6 for 1:3 in two rows).
     - ``gr_res_match8_nwell`` and ``gr_res_match8_psub`` sit at their least spacing in the catalog and pass DRC and LVS in ``signoff run signoff/primitives.toml`` and the ring check in every CI run. ``tests/test_guard_ring.py`` builds each least spacing and refuses 0.01 µm less, and ``tests/test_mirror.py`` covers 1:3 and 3:5 in two rows.
   * - Documents and structure
     - The README listed five commands as the two that set up the project, and gave the tail as 60 µA in and 1.2 mA out. The LNA's rings were written by the sizing into its parameter set. ``blocks`` patched ``sys.path``, the bias devices had terse names, and ``kit.RULES`` repeated the kit's values with nothing to hold them equal.
     - The README gives the targets in a table that marks the CI ones. The tail is 50 µA in and 1.0 mA out, as in the parameter set. The rings are listed in ``blocks/lna/rings.toml``, which no generator writes, and the layout code holds its own list. ``blocks`` is a package, and the bias devices are named by their roles (``mp_cmfb_tail``, ``mn_pcasc_diode``).
     - ``tests/test_kit.py`` compares every rule value with the kit's ``sg13g2_tech_default.json``, and ``tests/test_lna.py`` holds the layout's ring list equal to ``blocks/lna/rings.toml``.
   * - Output swing and input common-mode range
     - The LNA's datasheet gave neither the output swing nor the input common-mode range, which a receiver designer asks for.
     - The CACE sheet runs two more templates at every corner. ``swing`` takes the differential output amplitude at 1 MHz where the gain has fallen by 1 dB, from the fundamental of a transient, and ``vicm`` the range of VICM over which the 1 MHz gain stays within 1 dB of its value at 1.2 V. Neither figure has a row in the specification, so the page reports them without a verdict.
     - ``tests/test_datasheet.py`` compares both at ``tt`` with a second method in ngspice on the schematic. The fundamental of a sine through the DC transfer curve gives 1.385 V against 1.379 V on the page, and the 1 dB points of the DC gain against VICM give 0.510 and 2.308 V against 0.511 and 2.308 V (CACE run RUN_2026-12-21_04-55-59). Further cases show that a factor of 2, an rms or peak-to-peak swing and a swapped pair of limits are refused.

Review of the monitor plan
--------------------------

The plan of the monitor release was reviewed once before any of its parts were built. The reviewer worked each case with the gm/ID tables and small ngspice probes (a PTAT core with and without a start-up branch, 11-stage HV rings at three supplies and corners). Each fix is in the plan, and each row below names the test or run that covers it, or the part that will build it while that part is open.

.. list-table:: Findings of the review of the monitor plan
   :header-rows: 1
   :widths: 3 8 30 27 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 17
     - serious
     - With the LNA biased from the PTAT core, every branch scales with ``iout``, which is about 1.31 times its typical value at 85 C with ``rppd`` at its low corner. A 1.0 mA nominal tail then draws about 1.87 mA at the highest code with the core, against the 1.5 mA supply row.
     - The tail at the highest code is at most about 0.91 mA at a 20 µA reference and 27 C, and the nominal code gives about 0.8 mA. The LNA's own benches tie the code pins to the highest code.
     - In part. The PTAT core gives 26.5 to 26.8 µA at ``iout`` at 85 C with ``rppd`` at its low corner (``fast_hot_low``, ``slow_mos_fast_passives``), as the finding estimated, and draws at most 31.9 µA of its own at 3.6 V, on the schematic in ``signoff run signoff/ptat.toml`` of 2026-12-21. The bias trim (``block:bias_trim``) will bring the rows ``supply_current`` and ``supply_current_highest_code`` of ``frontend`` at every corner, and the LNA's supply row at its highest code.
   * - 18
     - serious
     - A planted fault that removes the PTAT core's start-up branch cannot fail the ``startup`` row, because the kit's models show no stable zero state for such a core.
     - The start-up branch stays for silicon. The built core does have a stable zero state, so the planted fault ``startup_removed`` leaves out its two start-up switches, in layout and netlist, and must fail ``spec:startup``. The planted faults that short one unit of the core resistor stay, in layout and netlist for ``spec:output_current`` and in layout alone for ``lvs``.
     - The start-up switches carry at most 4e-3 nA once the core runs, at every corner (``tests/test_ptat.py::test_startup_branch_is_off_once_the_core_runs``). Our core is not the reviewer's probe. Its cascode biases come from its own current, so at zero current the wide device's cascode is off as well. ``startup_removed`` fails ``spec:startup`` at all seven corners with 99.93 to 100 % against 2 %, since ``iout`` stays below 20 nA at 30 µs. ``core_resistor_short`` fails ``spec:output_current`` at every corner with 39.1 to 50.3 µA, and ``core_resistor_short_layout`` fails ``lvs``. All three are from ``signoff run signoff/ptat.toml`` on the extracted layout of 2026-12-21 (PTAT core layout, section Planted faults).
   * - 19
     - serious
     - A probe transient of a few microseconds in each of 13 front-end runs, with about 450 PSP instances in the matrix, costs at least 15 minutes on 2 cores, where the CI had about 19 minutes left.
     - The probe is read from interpolated crossings over its start and four periods, one front-end run is timed on 2 cores before the layout, and the CI table keeps measured figures.
     - A clean-clone 2-core ``.ci/run`` with the PTAT core signed off on its schematic took 2296 s on 2026-12-21, and ``taskset -c 4,5 signoff run signoff/ptat.toml`` on the extracted layout took 3 min 41 s the same day. The probe reads its frequency over its start and four periods in a transient of 250 ns, and ``taskset -c 2,3 signoff run signoff/ring_oscillator.toml`` took 144 s on 2026-12-21 (Ring-oscillator process probe, section Sign-off time). The front end (``block:bias_trim``) owes its own timed run.
   * - 20
     - serious
     - A ring runs 18.7 % faster at 3.6 V than at 3.0 V, while the MOS corner moves it by only about 7 %, so frequency and ``vptat`` alone cannot sort the 81 crossings.
     - The supply is the monitor's third reading, the trim table is indexed by it, and the probe is drawn for the largest process sensitivity it can get.
     - In part. The probe's process study ran the ``osc`` bench at all 81 crossings on the schematic and after extraction (``make crossings BLOCK=ring_oscillator`` on 2026-12-21, Ring-oscillator process probe, section Process study). At 27 C and 3.3 V the MOS corners move the extracted probe by 14.2 % and the supply from 3.0 to 3.6 V by 18.4 %, a ratio of 0.77, about what the review's ring at L = 1 µm gave (14.2 % against 18.7 %). A sweep of L on the schematic showed the ratio falling as L grows (1.09 at 0.7 µm, 0.50 at 5 µm), the opposite of the fix's long L, so the probe has 21 stages at L = 1.5 µm, the shortest length whose transient keeps the block's sign-off near its 2 minutes. The trim study with the margin of every reading and the row ``gain_window`` of ``frontend`` belong to ``block:bias_trim``.
   * - 21
     - moderate
     - A strap across one probe inverter in layout alone makes LVS fail or the extraction refuse, and with the strap in the netlist too the ring latches, so the frequency measure fails and voids the run, which is no catch.
     - A layout-only entry for ``lvs``, a second entry with the strap in netlist and layout for ``spec:frequency``, and an ``osc`` bench that prints ``f_mhz = 0`` when it sees fewer than two edges.
     - Done. ``stage_shorted`` straps the gate of ``inverter_11`` to its drain in layout and netlist, the ring stops and the ``osc`` bench prints ``f_mhz = 0``, which fails ``spec:frequency``. ``stage_shorted_layout`` puts the same strap in the layout alone and fails ``lvs``. Both were caught in ``signoff run signoff/ring_oscillator.toml`` on 2026-12-21 (Ring-oscillator process probe, section Planted faults).

Review of the PTAT landing
--------------------------

The landing of the PTAT core was run again from a clean clone on 2 cores, simulated with a second deck, and probed with new parameter draws and broken rings. The findings below came out of it. Where the review's own figures could not be reproduced here, the row says so.

.. list-table:: Findings of the review of the PTAT landing
   :header-rows: 1
   :widths: 10 30 30 30

   * - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - PTAT mismatch margin
     - The mismatch row read 1.652 % against 1.67 % with ``--seed 20261222`` and 1.490 % with the CI's seeds. With 40 samples the sigma is known to about ±11 %, so the row passed by the luck of the draw. The sizing's estimate of 1.26 % was low, because it took the reference's error as independent in its two ratios.
     - The sizing's model follows the loop (the gate-voltage errors over D = n·I·R + 1/(gm/ID)wide − 1/(gm/ID)narrow, the reference counted in both ratios, the mobility, length, width and ``rppd`` terms) and writes each group's share. The PMOS mirror went from L = 2 µm to 3 µm, and the bias diodes were redrawn to keep the block within its area row (9923.7 µm²). The sizing refuses an estimate that, raised by three standard errors of a 40-sample sigma, would pass 1.67 %.
     - 200 samples on the extracted layout at typical (``signoff sim signoff/ptat.toml dc --corner tt --samples 200``, seeds 1 to 200, 2026-12-21) give σ/mean 1.134 %, with the sizing's 1.20 % 5.8 % above it. The share of each group from the sizing and from ngspice is in the PTAT core document, section Mismatch. The CI's 40-sample row reads 1.26 %. ``tests/test_ptat.py`` holds the single-unit terms of the estimate within 10 % of ngspice.
   * - Start-up fault
     - Without its two start-up switches the core stays at zero current, so the start-up branch, which only a power-up exercises, had no planted fault.
     - ``startup_removed`` leaves both switches out of layout and netlist and must fail ``spec:startup``. The ``startup`` bench takes its operating point from a second transient that lets go of the clamps, because a DC point of the faulted core did not converge at the fast corners and a void run is no catch, and it reads an operating point below 1 µA as 100 %.
     - ``signoff run signoff/ptat.toml`` on 2026-12-21: ``startup_removed`` fails ``spec:startup`` at all seven corners with 99.93 to 100 %. Finding 18's row above is updated.
   * - Operating point in a larger deck
     - A plain ``.op`` on the extracted core stopped short and fell back to ngspice's transient op. The front end will place this core in the LNA's decks. A 10 ms supply ramp with a coarse step aborted with "Timestep too small", and a DC sweep of the supply from 0 V stalled near 0.5 V at 0 and −20 C.
     - The clamps are one xschem symbol, ``benches/ptat/ptat_clamps.sym``, that takes the core's instance path, and every PTAT bench places it. The PTAT core document gives the simulator settings the core needs (``rshunt``, Newton's step limits, a largest step of 5 µs on long ramps).
     - ``tests/test_ptat_clamps.py`` runs the core one level down into an NMOS diode at every corner and holds ``iout`` within 0.1 % of the ``dc`` bench, and fails with the release cut short. It also runs a 10 ms ramp with the bounded step at every corner and a supply sweep from 0 V at 0 and −20 C. The plain op stopped short without the sign-off's options and reached the point with them. The review's 21.30 µA and 60.15 µA were not reproduced.
   * - Device rows
     - ``device_rows`` accepted a PMOS row of three 37.7 µm units on three gate tracks (LU.a, 20.7 µm from both ties) and an NMOS unit of 0.30 µm whose Via1 pad left a Metal1 island of 0.0857 µm² (M1.d).
     - Every row is bounded by its real tie gaps with its gate tracks (37.7, 37.0 and 36.3 µm for one, two and three tracks), and a wider unit is refused with LU.a or LU.b. A stripe shorter than 0.57 µm around its pad gets Metal1 of that length.
     - ``tests/test_device_rows.py`` accepts each limit and refuses one grid step past it, and measures every Metal1 island of units from 0.30 to 0.57 µm. ``rows_pmos_widest`` and ``rows_nmos_narrow`` sit at the limits in the catalog and pass DRC and LVS in ``signoff run signoff/primitives.toml``. The LNA's and the PTAT core's bias cells came out unchanged.
   * - Ring on two nets
     - A Metal1 to Metal5 stack from the PTAT core's ring to the ``vdd`` pin, with the ``vss`` tie kept, was judged closed and tied to ``vss``. With the top cell's ``vss`` pin renamed ``vdd``, the ring was judged tied through the bias cells' own ``vss`` labels.
     - A loop that reaches a top-cell label of another net fails as a short, with both nets named. A tie must reach a label of its net drawn in the top cell itself, because a label inside a placed cell names that cell's port.
     - ``tests/test_rings.py`` draws both cases on the PTAT core and on plain cells, with a stack less one cut passing and labels in both orders. A ring joined to a placed cell's port that no top-cell label names still passes, and that case is a listed miss, since only LVS can tell it from a body port under another name.
   * - The LNA's supply route
     - On the extracted LNA at ``tt`` the tail mirror's sources sat 53 mV below the ``vdd`` pin (about 44 Ω at the tail's 1.05 mA), and the loads' sources 33 to 34 mV above the ``vss`` pin. The input common-mode range after extraction was 0.581 to 2.196 V against 0.516 to 2.307 V on the schematic.
     - The tail mirror's source track is strapped on Metal3 to Metal5 and fed from a 4 µm rail by two wide drops, the loads' source bar is tapped by four drops, and the bias cells' ``vss`` wires have via arrays.
     - The rows ``supply_drop_vdd`` and ``supply_drop_vss`` of ``signoff/lna.toml`` hold the drop from each pin to every MOS source at 5 mV at every corner, read from the extracted netlist by ``luzprim/supply.py``. The sign-off of 2026-12-21 gave 1.889 mV on ``vdd`` and 2.618 mV on ``vss`` at worst (``fast``). ``tests/test_supply.py`` compares the figure with a DC solve of the extracted resistors. The planted fault ``tail_strap_removed`` fails ``supply_drop_vdd`` at 46 mV. The datasheet gives the swing and the input common-mode range after extraction beside the schematic's, 0.529 to 2.259 V at ``tt``.
   * - Documents
     - The comment on ``mp_pcas_diode`` and the role of ``mp_ncas_source`` in ``blocks/ptat/ptat.py`` no longer matched the sizes.
     - Both devices take their width from the mirror unit, an eighth of it, and the comments say so.
     - This section.

Review of the filter and switch plan
------------------------------------

The plan's sections on the low-pass filter, the sampling switch, the PTAT core's start-up fault and the CI time were reviewed once before either block was built. The filter and the switch are not built yet, so their rows name the part that will build the test or run.

.. list-table:: Findings of the review of the filter and switch plan
   :header-rows: 1
   :widths: 3 8 30 27 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 22
     - serious
     - With 10 µm unit devices the probe OTAs gave 19.6 mV of |mean| + 3σ at the filter's output against 10 mV, since the output offset is 2·vos1 + vos2 + vos3.
     - Each OTA's input offset σ is at most 1.2 mV, and the 40-sample row runs on the schematic before the layout.
     - Part of the filter (``block:lpf``): the ``offset`` row on the schematic and after extraction, with a hand calculation of the √6 factor.
   * - 23
     - serious
     - The probe's CMFB left each OTA's CM loop 35.4° of margin at ``slow_mos_fast_passives``.
     - The CM loop is compensated on its own and checked with a loop break at that corner with margin for the extraction.
     - Part of the filter (``block:lpf``): the ``cm_phase_margin`` row at every corner, and a test of the ``cmloop`` reading against a loop break within 5°.
   * - 24
     - serious
     - The switch's transients as probed would take about 35 minutes of a 2-core CI, which with the LNA's 32 minutes puts CI far past the hour.
     - The switch's decks are made cheaper and timed before it lands, and the LNA's share comes down to about 15 minutes.
     - The LNA's part: the offset search in short windows and the startup run cut to 20 µs with KLU brought ``signoff run signoff/lna.toml`` on 2 cores from 1488 s to 1080 s, and the same command took 1237 s once the wider supply routes, their bench and their fault were merged, on 2026-12-21 (Differential LNA, section Offset and startup benches against their former decks). signoff gives each planted fault an equal share of its ``-j``, so at the default of one job a core the 280 offset runs of ``input_w_halved`` ran on one core after the other faults had ended. ``make signoff`` now passes ``-j 12``, which gives each of the LNA's six faults two jobs, and in the clean-clone CI run of 2026-12-21 on 2 cores the LNA's sign-off took 876 s (``spec`` 518 s, ``faults`` 359 s) with the same verdicts. Each offset run still spends about 1.2 s reading the deck, most of it the 341 MOS devices with their mismatch model cards. The switch's part belongs to ``block:sampling_switch``.
   * - 25
     - moderate
     - A filter biased from the PTAT core draws 1.31 times its typical current at 85 C with ``rppd`` at its low corner, 3.85 mA against 3.5 mA.
     - The filter takes a reference that does not follow T/R.
     - Part of the filter (``block:lpf``): its document states its reference, and the supply row runs at 20 µA.
