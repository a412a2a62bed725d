# luzprim

luzprim draws analog structures for the IHP SG13G2 process with `klayout.db` and builds signed-off blocks from them. Each structure is drawn from one parameter set, and the same parameter set writes its layout, its SPICE subcircuit and its xschem symbol, so the layout cannot drift from its schematic. The devices are the kit's 3.3 V thick-oxide MOS (`sg13_hv_nmos`, `sg13_hv_pmos`), placed through the kit's `SG13_dev` PCells.

The first block is the differential LNA of a photoacoustic receiver, laid out whole from the library's cells and run through every bench of its specification after R/C extraction (`doc/lna.rst`). The library holds its base, the common-centroid differential pair, the cascoded current mirror, the guard ring with the project's own check that every required ring is closed and tied, and the rppd resistor and MIM capacitor arrays.

## Setup and tests

On a fresh machine `make` sets everything up: it creates `.venv`, draws every cell into `build/gds/` and writes its views into `build/views/`. `make test` then runs the tests. The README's test command is `make test`, and `.ci/run` runs it with the other CI targets below.

| Target | What it does | In CI |
|---|---|---|
| `make` | the venv, every layout and view, the bench decks | yes |
| `make test` | the pytest suite, one worker per core (`pytest-xdist`) | yes |
| `make check-rings` | every required guard ring closed around its cell, contacted all round and tied to its net | yes |
| `make signoff` | `signoff run -j 12` on every configuration in `signoff/` (`-j` at the core count where that is larger) | yes |
| `make check-offset` | the LNA's offset sigma at typical, schematic against extracted, after `make signoff` | yes |
| `make views` | copies the built views into `views/`, where they are committed | no |
| `make tables` | sweeps the gm/ID tables again, about half a minute on 8 cores | no |
| `make sizing` | writes the sizing result into `doc/sizing_result.rst` | no |
| `make ptat-sizing` | writes the PTAT core's parameter set, `blocks/ptat/params.toml` | no |
| `make picture` | draws the built LNA into `doc/lna_layout.png` | no |
| `make datasheet BLOCK=lna` | writes one block's CACE datasheet (below) | no |
| `make datasheet-extracted` | the LNA's swing and input common-mode range on the extracted layout at every corner, which `make datasheet` then puts on the LNA's page | no |
| `make crossings BLOCK=lna` | one block's study benches at all 81 crossings, into its report (below) | no |
| `make couplings RUN="..."` | the table of extracted couplings of the pairs, from the last primitives run | no |
| `make results RUN="..."` | the LNA's specification table in `doc/lna_results.rst`, from the last LNA run | no |

The LNA's input pair, loads, cascodes and sense resistors in the catalog come from the sizing (`doc/sizing.rst`). `make crossings` runs a block's benches with `signoff sim` on the extracted layout at every crossing of the specification's MOS corners, temperatures, supplies and passive corners. For the LNA it took 12.7 minutes on 2 cores on 2026-12-21. `BLOCK` names the block by its configuration `signoff/BLOCK.toml` and is `lna` unless set. The report has a column for each row of the block's limits file that the benches serve, except rows judged over mismatch samples, which the study leaves out.

| `BLOCK` | Benches | Report |
|---|---|---|
| `lna` | `dc`, `ac`, `noise`, `cmloop` | `doc/crossings.rst` |
| `ptat` | `dc`, `tempco`, `line`, `startup` | `doc/ptat_crossings.rst` |
| `ring_oscillator` | `osc`, `off` | `doc/ring_oscillator_crossings.rst` |
| `frontend` | `trim` | `doc/frontend_crossings.rst` |

`make couplings` and `make results` take `RUN`, which names the run their figures came from.

## Tools

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification table, rebuilt views and the lock |
| the IHP SG13G2 kit under `$PDK_ROOT` | PCells, models, DRC and LVS decks, xschem symbols |
| KLayout, Magic, Netgen, ngspice | run by `signoff` |
| xschem | netlisting the testbenches in `make` and the generated symbols and schematics in the tests |
| Python 3.11 | the library, from PyPI: `klayout`, `numpy`, `pytest` with `pytest-xdist`, `pyyaml`, and `psutil`, which the kit's PCell code imports |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which `.ci/run` prints at the end of every run.

## Layout of the repository

| Path | Contents |
|---|---|
| `luzprim/` | the library: `kit.py`, `draw.py`, `cell.py`, `views.py`, `floorplan.py`, which places cells in a block and draws its wires net by net, `offset.py`, which compares the offset spread on the schematic and after extraction, `supply.py`, which measures the drop from each supply pin to every MOS source on an extracted netlist, `crossings.py`, the crossing study, `datasheet.py`, which runs CACE and writes the datasheet, `primitives/` (with `mos_array.py`, the rows, ties and bars that every MOS primitive shares, `device_rows.py`, which draws a block's list of devices on them, and `stage_rows.py`, which draws CMOS stages on one NMOS and one PMOS row), `xschem.py`, which netlists the benches, `catalog.py`, `cli.py`, `centroid.py`, which measures the centroids of gates, resistor bodies and MIM plates in a built cell, `couplings.py`, which reads the extracted couplings of the pairs, `sizing/`, the gm/ID sweep and the LNA sizing, and `rings.py`, the guard-ring check |
| `blocks/lna/` | the LNA assembly and layout (`lna.py`), its bias stack (`bias.py`), its parameter set (`params.toml`, written by the sizing) and the rings its layout must close (`rings.toml`, written by no generator) |
| `blocks/ptat/` | the PTAT core's assembly (`ptat.py`, with its loose bias and start-up devices), its layout (`layout.py`), its parameter set (`params.toml`, written by its sizing) and the ring its layout must close (`rings.toml`, written by no generator) |
| `blocks/ring_oscillator/` | the probe's stage list (`ring_oscillator.py`), its layout (`layout.py`), its sizes (`params.toml`, written by hand) and the rings its layout must close (`rings.toml`, written by no generator) |
| `benches/` | xschem testbenches with their ngspice control blocks (`primitives/`, `lna/`, `ptat/`, `ring_oscillator/`), netlisted by `make` into `build/benches/`, a block other than the LNA into a folder of its own (`build/benches/ptat/`), with `ptat/ptat_clamps.sym`, the clamps that bring any deck holding the PTAT core to its operating point, and `lna_extracted/`, the datasheet's swing and range benches with their own configuration, which CI does not run |
| `views/` | generated subcircuits and symbols, committed |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `rings/` | the guard rings each block requires, listed apart from the ring generator |
| `datasheets/` | each block's CACE sheet, its templates and corner files, and the datasheet that `make datasheet` writes |
| `doc/` | design documents, with the crossing study of the LNA |
| `tables/` | gm/ID tables of the HV devices, generated by `make tables` and committed |
| `tests/` | pytest tests, with `cases/` for inputs the project writes and `faults/` for the planted-fault patches |

## Differential pair

`diff_pair` places the units of sides A and B in rows that alternate ABBA and BAAB, so both centroids fall on the centre of the array. Each row has at least one dummy unit at each end, tie rows above and below, and tie columns at both ends. With `sources = "shared"` the row is one diffusion with a common source; with `sources = "separate"` each side gets its own source port and A and B never share diffusion, which is the form for a cascode pair. `w_a` gives side A its own unit width.

No point of a finger may lie more than 20 µm from a tie (LU.a in an NWell, LU.b on the substrate). The farthest point lies midway between the tie rows below and above, 0.7 µm and 2.3 µm from the finger, so the widest unit is 37.0 µm. `mos_array.width_limit` holds this bound for every MOS primitive, and a wider `w` or `w_a` is refused with the rule's name. The kit's DRC deck, as signoff runs it, reports LU.a on a PMOS pair one grid step wider (37.01 µm at L = 10 µm, a probe outside the catalog), but passed the NMOS pair of the same size, so for NMOS the generator's bound is the only guard. The catalog keeps a 37.0 µm pair at L = 10 µm of each type, so the deck checks the PMOS bound on every run.

The source and drain tracks over the fingers run `da, s, db` (or `da, sa, sb, db`), and odd rows take the reverse order for the tracks and the two gate tracks above. The Metal3 bars run `ga, da, s, db, gb` outward from the array at the left end and in the reverse order at the right end, and every bar of a pair runs the full height of the array, so twin bars have one length. Every net of side A then has the same neighbours as its twin on side B once the row count is even. With an odd row count one row is left over, and its track order favours one side. The table of extracted couplings is in `doc/diff_pair_couplings.md`.

| Port | Description |
|---|---|
| `da`, `db` | drains of sides A and B |
| `ga`, `gb` | gates of sides A and B |
| `s` | common source (`sa`, `sb` in the separate form) |
| `b` | body: the NWell of a PMOS pair, the substrate of an NMOS pair |

The netlist writes one device per drawn unit with `ng = 1`, because the kit's mismatch model draws its length term once per instance. The dummies have every terminal on the body.

## Current mirror

`mirror` draws a cascoded mirror of ratio M:N as `ref` reference units and `out` output units of one width. The mirror units sit in one row, interdigitated so that the row reads the same both ways, and the cascode units sit in the row above in the same order. The odd count takes the middle of the row, so a ratio whose two counts are both odd cannot be drawn in one row. With more rows, every row holds the same share of both counts, and the rows pair off from the outside in, the second of each pair the reverse of the first. A pair of rows balances whatever its counts, but the middle row of an odd row count has no partner and must read the same both ways. A row that reads the same both ways is also split into diffusion islands as its own mirror image, so the gaps fall symmetrically about the centre. The rows, ties and bars come from the same code as the differential pair, with one gate track a row, so the widest unit is 37.7 µm.

| Rows | Ratios M:N that can be drawn | Refused, and the nearest that can be drawn |
|---|---|---|
| 1 | any, unless M and N are both odd | 1:3, as 2:6 |
| 2 | M and N both even | 1:3 as 2:6, and 3:5 as 6:10 |
| k, even | M and N both multiples of k | 3:3 in four rows, as 4:4 |
| k, odd | M and N both multiples of k, and M/k and N/k not both odd | 3:3 in three rows, as 6:6 |

A refused ratio is named in the error together with the fewest units at the same ratio that its number of rows can draw.

| Port | Description |
|---|---|
| `dr` | drain of the reference cascode, where the reference current enters |
| `do` | drain of the output cascode |
| `g` | gate of the mirror units |
| `gc` | gate of the cascode units |
| `s` | source of the mirror units |
| `b` | body |

The node between a mirror unit and its cascode is `xr` on the reference side and `xo` on the output side, and both are inner nets. The block ties `g` to `dr`, the low-voltage cascode connection that the bench uses, and biases `gc` from its own bias stack.

| Cell | Device | W, L, cascode L (µm) | Ratio | Use |
|---|---|---|---|---|
| `mir_pmos_tail` | PMOS | 20, 1, 0.5 | 1:20 | the LNA's tail, 50 µA in and 1.0 mA out |
| `mir_nmos_bias` | NMOS | 5, 2, 1 | 2:5 | the LNA's bias mirror, 20 µA from `ibias` in and 50 µA out to the tail's reference |
| `mir_nmos_cmfb` | NMOS | 5, 2, 1 | 2:2 | the load of the LNA's CMFB amplifier |
| `mir_pmos_1to1` | PMOS | 10, 1, 0.5 | 2:2 in two rows | a 1:1 mirror |
| `mir_nmos_1to4` | NMOS | 5, 1, 0.5 | 1:4 | a 1:4 mirror |

The `mirror` bench (`benches/primitives/mirror.sch`) drives `mir_pmos_tail` with an ideal 60 µA into `dr`, ties `g` to `dr`, sets `gc` with a PMOS diode of a quarter of the unit width carrying the same 60 µA, and holds `do` at vdd − 1 V, the tail node of the LNA. It prints `ratio_error_pct`, the output current over 20 times the reference, minus one. In the `signoff run signoff/primitives.toml` of 2026-12-20 on the extracted cell, the error was −0.010 % at typical, and −0.019 % at the worst corner (`slow`). With 0.68 V across the mirror, which is what the LNA leaves its tail at 3.0 V with slow MOS at −20 C, the project's own stretch row gave −0.28 % at its worst corner (`slow`) in the same run.

### Other forms of the mirror

Three options change the form, and each is named in the views' header only when it is set. With `cascode = False` there is no cascode row, the mirror units' drains are the ports `dr` and `do`, and `l_cascode` may be left out. With `sources = "separate"` the reference units' sources are `sr` and the output units' `so`, and the two never share diffusion. This is the ratioed pair of a beta-multiplier reference, where `g` is tied to `dr` and `so` goes to the resistor.

`out` may also be a tuple of counts, one per output group, such as `out = (2, 8, 2)`. All groups share `g` and `gc`, and their drains are `do1`, `do2` and so on, over the inner nets `xo1`, `xo2` (and the sources `so1`, `so2` in the separate form). With `cascode_gates = "separate"` every group gets a cascode gate of its own, `gc1`, `gc2` and so on, while the reference keeps `gc`, so a group can be switched off at its cascode gate. The separate cascode gates need a tuple, even one of a single group such as `out = (4,)`.

| Form | Ports, in the order of the subcircuit and the symbol |
|---|---|
| default | `dr do g gc s b` |
| `cascode = False` | `dr do g s b` |
| `sources = "separate"` | `dr do g gc sr so b` |
| `cascode = False, sources = "separate"` | `dr do g sr so b` |
| `out = (2, 8, 2)` | `dr do1 do2 do3 g gc s b` |
| `out = (4, 1, 2, 4), cascode_gates = "separate"` | `dr do1 do2 do3 do4 g gc gc1 gc2 gc3 gc4 s b` |

The reference and every output group are placed by the rule for a ratio. Each count must share out evenly over the rows, and a row without a partner reads the same both ways, so it may hold only one odd count, which takes the middle. A row with several odd counts puts one unit of each in the middle and must pair with a row that reverses it. The reversed row takes its partner's diffusion gaps in reverse, because splitting it afresh can move the gaps and pull the groups apart (the second row of `mir_pmos_multi` would break after 3 and 5 units instead of 2 and 4). A refused set of counts is named with the fewest units at the same proportions that the rows can draw, so `ref = 1, out = (4, 1, 2, 4)` in one row is refused as `ref = 2, out = (8, 2, 4, 8)`, while `ref = 2, out = (4, 1, 2, 4)` can be drawn as it is.

Every net of a row needs a track of its own over the diffusion, 0.7 µm a track, so more groups need wider units. The cascode row of a grouped mirror holds `dr`, `xr` and an inner net and a drain for each group, so three groups need at least 5.6 µm and four need 7 µm. A group's own cascode gate adds a gate track above the cascode row, and each gate track brings the widest unit down by 0.7 µm, to 34.9 µm with four groups.

| Cell | Device | W, L, cascode L (µm) | Units | Use |
|---|---|---|---|---|
| `mir_nmos_ratio8` | NMOS | 10, 1, none | 2:16 in two rows, separate sources | the ratioed pair of the PTAT core |
| `mir_pmos_multi` | PMOS | 6, 2, 1 | 2:(2, 8, 2) in two rows | three output groups on one cascode gate |
| `mir_pmos_trim` | PMOS | 10, 1, 0.5 | 2:(4, 1, 2, 4), separate cascode gates | a fixed group and groups of 1, 2 and 4 units, the form of a trimmed tail |

## Device rows

`device_rows` draws the devices of one type from a list, such as a block's bias stack, as one cell. Each entry gives a device's name, model, drain, gate, source, body, W and L (µm), and the cell takes the devices of its own model. A device wider than the widest unit (5 µm unless given) is drawn as the fewest equal units that fit. There is one row for each length, the longest at the bottom, and within a row the wider units come first, so units of one width share diffusion. The nets of the narrowest fingers take the middle tracks.

The ports are the nets that leave the cell, with the body `b` last. The list is refused when a device's body differs from the others, when a net that a device of the other type uses is not a port, when a port touches no device, and when a row holds more source and drain nets than its units have room for. The netlist names every unit after its device (`mp_pcas_diode_1`), and the dummies have every terminal on `b`. The LNA's bias cells `lna_bias_p` and `lna_bias_n` are drawn this way from the list in `blocks/lna/bias.py`.

Every row is as tall as the widest unit of the cell, because its dummies are, and its gate tracks lie above it. The latch-up bound of the differential pair therefore holds for each row with its own gate tracks: the widest unit is 37.7 µm under a row with one gate track, 37.0 µm with two and 36.3 µm with three, and 0.7 µm less for each further track. A wider unit is refused with the rule's name (LU.a for PMOS, LU.b for NMOS) and the row that limits it. On 2026-12-21 we drew rows of three units at L = 10 µm with one, two and three gate tracks, at each limit and one grid step wider, with the generator before it had the refusal, and ran `signoff run --only drc,lvs` on them with a configuration written for that run and not kept in the project. The kit's deck reported LU.a on every wider PMOS row and passed every PMOS row at its limit. It reported nothing on the NMOS rows, so for NMOS the generator's bound is the only guard.

A unit whose own track runs through its finger, which happens to the narrowest nets on the middle of an odd number of tracks, has only its stripe and the Via1 pad on that Metal1. Below 0.33 µm the two stay under the 0.09 µm² of M1.d (0.0857 µm² at 0.30 µm), and the kit's deck reported M1.d on such a unit of 0.30 µm on 2026-12-21, so a stripe shorter than 0.57 µm is drawn 0.57 µm long around its pad. A stripe that runs out to a track beyond its finger is long enough already.

The catalog keeps a cell at each of these limits, so the kit's deck checks them in every run of `signoff run signoff/primitives.toml`.

| Cell | Devices (W/L, µm) | Limit |
|---|---|---|
| `rows_pmos_widest` | three PMOS of 36.3/10 on gates `g1`, `g2` and `g3`, in one row | the widest unit under three gate tracks (LU.a) |
| `rows_nmos_narrow` | NMOS of 0.3/0.45 and 5/0.45 on `g1`, and of 0.3/10 on `g2` | the narrowest unit, on the middle track of its row (M1.d) |

## Stage rows

`stage_rows` draws CMOS logic stages, inverters and two-input NANDs, as one NMOS row below one PMOS row, each row between a tie row below and above and a tie column at each end. A stage is one diffusion island in each row, its supply stripe on the left, and its fingers take the same columns in both rows. A Metal2 vertical joins each column's gate contact above the NMOS finger to the one below the PMOS finger, and each drain stripe rises or falls on Metal2 to its net's Metal3 bridge in the band between the rows. The bridges are packed onto as few levels as keep their vias apart. The supply stripes run on Metal1 to the outer tie rows, so the NMOS sources and the substrate ties are `vss` and the PMOS sources and the n-well ties are `vdd`. An inverter may have several fingers in parallel, and a NAND has two NMOS in series, its first input on the one at `vss`, and two PMOS in parallel.

Every finger of a cell has one length and one width for each device type. The gate's vertical lies half a stripe pitch from its drain's, so L must be at least 0.9 µm. The stage list is refused when an output has two drivers, an input has no driver and is no port, an output drives nothing and is no port, a stage takes a supply as a signal, or a port touches no stage. A port that is an input leaves on the left end of its bridge and an output on the right, both on Metal3. The netlist has one device a finger, named after its stage (`mn_inverter_2`, `mp_buffer_2_1`).

| Cell | Stages (W NMOS, PMOS and L, µm) | Use |
|---|---|---|
| `stages_ring3` | a NAND, two inverters and a two-finger buffer (0.3, 0.3 and 0.9) | the shortest length and narrowest fingers of the form, where the NAND's inner stripe needs Metal1 beyond its finger (M1.d) |

## Guard ring

`guard_ring` takes any cell and returns a new cell that holds it inside a closed ring, at a given spacing from the cell's bounding box. A `psub` ring is p+ Activ with `pSD` on the substrate, and an `nwell` ring is n+ Activ in an NWell. Both have a contact row and a Metal1 strap all round. The kit allows drawn `nSD` only inside Rhigh resistors (rule Rhi.b), so the n+ of the ring is Activ without `pSD`, as in the ties of the MOS arrays. The ring's Activ is at least 0.42 µm wide so the contacts keep their inset.

The least spacing depends on the cell inside, so it is found when the ring is built (`least_spacing`). For every rule that binds a layer of the ring to shapes of the cell, we take the cell's nearest such shape to the edge of its bounding box and ask for the rule's space. The ring's pSD reaches 0.18 µm inside its Activ, and an NWell of its own 0.24 µm. The shapes are the cell's Activ, ThickGateOx, GatPoly, SalBlock, Metal1, NWell, pSD and EXTBlock, and the p+ ties, n+ Activ and NMOS gates found from them, inside ThickGateOx or not. A closer ring is refused with the rule and the least spacing. The parameters alone refuse a spacing below 0.27 µm (TGO.b), because every MOS cell has ThickGateOx up to its edge.

| Cell inside | `nwell` ring | `psub` ring |
|---|---|---|
| MOS arrays | 0.27 µm (TGO.b) | 0.27 µm (TGO.b) |
| resistor arrays | 0.30 µm (NW.f, the ring's NWell to the array's p+ tie ring) | 0.49 µm (pSD.b, the ring's pSD to the array's) |
| capacitor arrays | 0.27 µm, the parameters' floor, since no rule binds | refused, since the array has no body |

On 2026-12-21 we drew each case of this table outside the catalog with a 0.42 µm ring, once at its least spacing and once 0.01 µm closer with the refusal switched off, and ran `signoff run --only drc,lvs` on them with a configuration written for that run and not kept in the project. Every ring at its least spacing was clean in the kit's DRC and matched in LVS. Every closer one failed the rule named in the table, except around the capacitor array, which was clean at 0.26 µm as well.

The ring's net depends on what it shares with the cell. An n-well ring around a PMOS cell covers the whole cell with its NWell, and a substrate ring around an NMOS cell sits on the same substrate, so either ring is the cell's body `b`, and a Metal1 strap joins it to the body's tie row. An n-well ring around an NMOS cell has an NWell of its own, and a substrate ring around a PMOS cell lies outside the cell's well, so either brings a new port. Any other choice is refused, as is a ring that would join the body of a cell that has no body port, such as a `psub` ring around a capacitor array. The netlist holds the cell's devices unchanged, with the ring's net as a port, because ties are wires in LVS.

| Cell | Ring | Net |
|---|---|---|
| `gr_dp_pmos_input` | `nwell` around the input pair | `b` |
| `gr_dp_nmos_load` | `psub` around the load pair | `b` |
| `gr_mir_pmos_tail` | `psub` around the tail mirror | `sub` |
| `gr_res_match8_nwell` | `nwell` around `res_match8`, 0.42 µm wide at the least spacing of 0.30 µm | `vdd` |
| `gr_res_match8_psub` | `psub` around `res_match8`, 0.42 µm wide at the least spacing of 0.49 µm | `b` |

Extraction cannot see a missing or open ring, so `make check-rings` runs our own check (`luzprim/rings.py`) on the rings listed in `rings/primitives.toml`, `blocks/lna/rings.toml`, `blocks/ptat/rings.toml` and `blocks/ring_oscillator/rings.toml`. A list names each ring's cell, the cell it protects, its kind and its net, and it is written apart from the generator. `.ci/run` runs the check on the clean build. It reports a ring that is not found, open, crossed, not tied, shorted to another net or short of contacts, and it fails on an empty, missing or garbled list or GDS.

For each ring, the check selects Activ of the ring's own implant outside the protected instance and not under GatPoly, because a gate across the ring cuts its diffusion. It wants one merged loop with exactly one hole that holds the whole instance and no other device. Activ of any implant in the hole is another device, and so are poly resistors (the PolyRes body of an rppd, rhigh or rsil with its GatPoly heads) and MIM. Activ is split by implant, well and gate before it is merged, so an NMOS butted to a p+ ring stays a device of its own rather than widening the ring around the instance. Activ that spans the instance's box is another ring around it and is left alone. A loop whose hole holds other devices, such as the p+ ring around the whole LNA, does not count as the instance's ring.

The loop is then traced through Cont, vias and metal up to TopMetal1. It is tied only when it reaches a label of its net drawn in the top cell itself, and every other label of the net in the cell, in any cell of the hierarchy and on any metal. The top cell's label is the pin that the next level or the package connects to. A label inside a placed cell names a port of that cell, which the top cell may wire to any net, so it never ties the ring alone. If the PTAT core's `vss` pin were renamed `vdd`, the ring would still reach the `vss` labels of the two bias cells, and the check fails it because `ptat` holds no `vss` of its own. A label of the net on metal that the ring does not reach means the net is split, so a text placed on a ring that has lost its via to the rail does not tie it. In the LNA the real `vdd` and `vss` ports are the Metal5 labels on the rails, and in the PTAT core the Metal5 `vss` pin sits on a via stack over the ring's bottom side.

A label of another net in the top cell on metal that the ring reaches is a short between the two nets, and the check names both (`shorts vss to vdd`, for a stack from the PTAT core's ring up to its `vdd` pin). Labels of other names inside placed cells are left alone, because a ring is often wired to a cell's body port, which the cell names on its own (the input pair's `b` is `vdd` in the LNA). The check therefore cannot tell a ring wired to a net that the top cell does not label, such as a gate net inside a block, from a ring on a body port, and `tests/test_rings.py` lists that case as a known miss. A top-cell label that is empty or has blanks at its ends names no net, and the ring is then not judged but reported as an error.

Last, every stretch of the loop must lie within 6 µm of a Cont on it (LU.d for an n-well ring, LU.d1 for a substrate ring). We measure this as the kit's deck does, by growing the contacts through the loop's own Activ, so a side without contacts fails even when the rest of the ring is tied. When several tied loops hold the instance, any one of them with contacts along its whole length is the ring. A Cont with no metal over it still counts toward the 6 µm, as it does in the kit's deck, and `tests/test_rings.py` lists that case as a known miss.

The planted fault `ring_gap` in `signoff/lna.toml` leaves the left strip out of the n-well ring around the LNA's input pair, and the check must then print that the ring is open.

## Resistor array

`resistor_array` places `rppd` units of one w and l side by side in one row, straight (`b = 0`), and builds each resistor from whole units in series (a serpentine over alternating ends) or in parallel. The resistors are interleaved so that the row reads the same both ways for each of them, ABBA for a pair and ABCDDCBA for four, which puts every resistor's centroid on the row centre. An explicit pattern is refused unless it does the same. Dummy units at both ends have both terminals on a rail, the substrate tie `b` by default, and a ring of p+ ties with `pSD` keeps every unit within the latch-up distance. The ports are the two ends of each resistor (`a1`, `a2`, `b1`, `b2` and so on) and the body `b`.

The library reports each resistor's value from its parameters. A unit is the kit's sheet resistance (260 Ω/sq typical, 234 and 286 Ω/sq at the corners) times l/(w + 12 nm), plus 35 Ω·µm/w at each head, as the kit's rppd model computes it. The kit's symbol and PCell label count only 6 nm of the width bias, so they read about 0.5 % high at w = 1 µm.

| Cell | Units (w × l, µm) | Resistors | Value at typical |
|---|---|---|---|
| `res_lna_sense` | 1 × 3.45, two in series, from the sizing | 2, ABBA | 1912.7 Ω each |
| `res_match8` | 1 × 4, two in series | 4, ABCDDCBA | 2195.3 Ω each |
| `res_series_pair4` | 0.5 × 2, four in series | 2 | 4622.5 Ω each |
| `res_parallel_pair` | 2 × 5, four in parallel | 2 | 170.3 Ω each |

For a pair of 1 × 3.05 µm units the reported 1707.2 Ω equals the hand calculation (3.05/1.012 squares of 260 Ω plus 70 Ω of heads, per unit). A DC run in ngspice on the netlist that `signoff extract` writes for the built cell gave 1707.24 Ω, 0.003 % above it, in `tests/test_resistor_array.py` on 2026-12-20, when `res_lna_sense` had that size. The value also follows the model's temperature coefficients (170 ppm/K and 0.4 ppm/K² for the body, −950 ppm/K for the heads), which the sizing uses at the hot and cold corners.

## Capacitor array

`capacitor_array` places `cap_cmim` units of one size on a regular pitch, rows by columns. The bottom plates sit on one Metal5 sheet and the top plates are joined by one TopMetal1 sheet. An optional ring of dummy units has both plates on the bottom-plate rail, so the array keeps two ports, `top` and `bot`, top plate first as the kit's LVS expects. The gap between units is 0.6 µm (MIM.b) without dummies and 1.76 µm with them, which leaves room for the dummies' TopMetal1 tabs.

The library reports the capacitance of the active units from the kit's typical coefficients, 1.5 fF/µm² of area and 40 aF/µm of perimeter, and leaves out the wiring.

| Cell | Units | Dummy ring | Value at typical |
|---|---|---|---|
| `cap_lna_cc` | 4 × 4 of 7.9 µm | no | 1518.1 fF |
| `cap_8x8` | 8 × 8 of 5 µm | no | 2451.2 fF |

For `cap_lna_cc` the hand calculation gives 16 × (62.41 µm² × 1.5 fF/µm² + 31.6 µm × 0.04 fF/µm) = 1518.1 fF. An AC run at 1 MHz in ngspice on the netlist that `signoff extract` writes gave 1530.2 fF, 0.80 % above the reported value, in `tests/test_capacitor_array.py` on 2026-12-20. The extracted wiring on `top` is 12.1 fF, which accounts for the difference. Cc matches nothing, so `cap_lna_cc` has no dummy ring, and its top plate can leave the array on TopMetal1. A lone MIM array fails the chip-wide density rules of Metal5 and TopMetal1, so these cells are not marked for density.

## LNA

`blocks/lna/lna.py` (run as `python -m blocks.lna.lna`) assembles the LNA from the catalog cells and the two cells of its bias stack (`blocks/lna/bias.py`, drawn by `device_rows`). It writes `views/lna.spice`, one flat subcircuit with a device for every drawn unit, where a cell's inner nets take the instance's name first (`xtail_xo`) as the extracted netlist names them, and `build/gds/lna.gds`. The floorplan is in `doc/lna.rst`. `luzprim/floorplan.py` places the cells, reads the Metal3 bars at either end of a placed cell and draws every wire on a named net, and the layout is refused when two nets' wires on one metal come closer than the metal's space.

`signoff/lna.toml` signs the LNA off on its R/C-extracted netlist at every corner of the specification. Its own bench `supply` runs `python -m luzprim.supply` on the operating point of the `dc` bench, and the rows `supply_drop_vdd` and `supply_drop_vss` hold the drop from each supply pin to every MOS source to 5 mV. In `signoff run signoff/lna.toml --only drc,lvs,pex,spec` on 2026-12-21 the worst drops were 1.889 mV on `vdd` and 2.618 mV on `vss`, and `doc/lna.rst` describes the routes and the measurement. `make check-offset` then runs the offset bench on the schematic at typical with `signoff sim` and compares its sigma with the sigma after extraction from the sign-off's values, which must agree within a factor of 1.5 (`luzprim/offset.py`). The sigma is read from the pair mean ± 3σ that signoff writes, which for 40 samples at typical on the schematic gave 0.32019 mV, equal to the sample standard deviation computed from the 40 values in the runs' own logs on 2026-12-20.

The planted faults of the LNA are patches under `tests/faults/`, each touching one instance in `blocks/lna/lna.py`, which `signoff run signoff/lna.toml` applies to a copy of the project in its faults check.

| Fault | Patch | Must fail |
|---|---|---|
| `input_w_halved` | side A of the input pair at half its unit W, in layout and netlist (built with `make views`) | `spec:offset` |
| `load_drain_short`, `load_drain_short_gain` | a Metal1 box from one stripe to the other of the first unit of the load pair's bottom row, drain to source, after placement, drawn so that DRC stays clean | `lvs`, and `spec:gain` |
| `ring_gap` | the input pair's n-well ring without its left strip | `make check-rings`, which must print `is open` |
| `cascode_gate_open` | no via from `pcasc` onto the gate bar of the cascodes' side A | `lvs` |
| `tail_strap_removed` | no straps or drops over the tail mirror's source track, which is then fed through its end pad alone | `spec:supply_drop_vdd` |

signoff does not extract the layout with the load short, because `outn` then lies on the substrate net, so the gain entry has no figure and stays on the pending list as a `tool:` row. `tests/test_lna.py` stands in for it. It runs the `ac` bench on the schematic with `outn` tied to `vss`, and the gain at 1 MHz falls from 23.05 to 17.32 dB at `slow`, below the 20 dB limit. At `tt` it falls only from 23.40 to 22.38 dB, because the CMFB saturates (`gl` near 0.07 V) and `outp` alone keeps the swing, so the gain row catches the short at `slow` alone. These figures are from `make test` on 2026-12-21.

## PTAT core

`blocks/ptat/ptat.py` (run as `python -m blocks.ptat.ptat`) assembles the monitor's PTAT core from the catalog cells `mir_ptat_pair`, `mir_ptat_mirror` and `res_ptat` and two cells of loose devices drawn by `device_rows`, and writes `views/ptat.spice`, `ptat.sym` and `ptat.sch` in the LNA's form. The catalog draws its three cells from `blocks/ptat/params.toml`, which `make ptat-sizing` writes (`luzprim/sizing/ptat.py`). `blocks/ptat/layout.py` (`python -m blocks.ptat.layout`) draws `build/gds/ptat.gds`: the five cells in one core cell inside a p+ ring on `vss`, listed in `blocks/ptat/rings.toml`. `signoff/ptat.toml` signs it off on its R/C-extracted netlist at every corner. The design, the sizing and the figures are in `doc/ptat.rst`, and the floorplan and the sign-off figures after extraction in `doc/ptat_layout.rst`.

| Fault | Patch | Must fail |
|---|---|---|
| `core_resistor_short` | a Metal1 strap over one unit of the core resistor, in layout and netlist (built with `make views`) | `spec:output_current` |
| `core_resistor_short_layout` | the same strap in the layout alone | `lvs` |
| `startup_removed` | both start-up switches left out of the bias stack, in layout and netlist (built with `make`) | `spec:startup` |

## Ring-oscillator probe

`blocks/ring_oscillator/ring_oscillator.py` (run as `python -m blocks.ring_oscillator.ring_oscillator`) writes the monitor's process probe from `blocks/ring_oscillator/params.toml`: a NAND with `en` and 20 inverters in a ring at L = 1.5 µm, and a two-stage buffer onto `probe`, all in one cell drawn by `stage_rows`. `blocks/ring_oscillator/layout.py` draws `build/gds/ring_oscillator.gds`, the stage rows inside a p+ ring on `vss` and an n-well ring on `vdd`, both listed in `blocks/ring_oscillator/rings.toml`. `signoff/ring_oscillator.toml` signs it off on its R/C-extracted netlist at every corner with the benches `osc` and `off` (`benches/ring_oscillator/`). The design, the sizing, the figures and the hand calculation of the frequency are in `doc/ring_oscillator.rst`.

| Fault | Patch | Must fail |
|---|---|---|
| `stage_shorted` | the gate of `inverter_11` strapped to its drain on Metal2, in layout and netlist (built with `make views`) | `spec:frequency` |
| `stage_shorted_layout` | the same strap in the layout alone | `lvs` |

## Datasheet

`make datasheet` writes one block's CACE datasheet. `BLOCK` names the block and is `lna` unless set, and `python -m luzprim datasheet --block NAME` does the same. We use CACE 2.13 from PyPI, which the target installs into the venv as the optional group `datasheet`. CACE runs on this kit as it stands, since it netlists its templates with the kit's xschemrc and runs ngspice with the kit's `.spiceinit`, so no plain-ngspice fallback was needed.

A block's datasheet is made from these files:

| File | Contents |
|---|---|
| `datasheets/NAME.yaml` | the CACE sheet, whose `name` is the block's |
| the sheet's `paths: templates` | the templates, `datasheets/templates` for the LNA and `datasheets/templates/NAME` for the others |
| `datasheets/corners/NAME/` | the corner files, written from `signoff/NAME.limits.toml` on every run (the LNA's are in `datasheets/corners`) |
| `signoff/NAME.toml` | the rows that every figure is judged against, with those of its include, which must be `signoff/NAME.limits.toml` |
| `views/NAME.spice`, `views/NAME.sym` | the schematic netlist and symbol that CACE runs |
| `datasheets/NAME.md` | the page, with its plots beside it |

`luzprim datasheet` checks these files against each other before it runs anything. The sheet must list the corners of the limits file in its order, every template must be in the templates folder and include the block's own corner files, and each plot of the block must be drawn by its parameter. A parameter that collates `iterations` runs over mismatch samples and must include the mismatch twins of the corner files, and any other parameter runs once at each corner and must include the plain ones. It then writes the corner files, runs CACE and judges every figure. It fails on a simulation error or on a figure that is missing or unreadable. A missed row is reported on the page and does not fail the command.

A figure is keyed by the stem of its template, its variable and the kind of run, so one template can serve a row at each corner and a row over samples. A row with `samples` takes the run over samples and any other row the run at each corner. A statistic is computed as signoff computes it. `3sigma` is the magnitude of the mean plus 3 sigma, and `sigma/mean` is sigma over the magnitude of the mean, where sigma is the sample standard deviation (n − 1 in the denominator). For `sigma/mean` we read this off `signoff sim signoff/ptat.toml dc --schematic --corner tt --samples 40` on 2026-12-21. It gave 0.013561336, which is the sample standard deviation of the 40 values in its run logs over their mean (the population one gives 0.013391), and the same run on a scratch copy of the deck that printed the current with the opposite sign gave the same positive figure.

The LNA's page is `datasheets/lna.md`, with the differential gain at every corner (`datasheets/lna_bode.png`) and the input-referred noise density (`datasheets/lna_noise.png`). The sheet `datasheets/lna.yaml` runs the benches of `benches/lna`, copied into `datasheets/templates` in CACE's template form, on `views/lna.spice` at the seven corners of `signoff/lna.limits.toml`, with 40 mismatch samples for the offset, CMRR and PSRR. CACE knows no stretch rows, so its own summary marks the unmet flatness row as failed. The area is a layout figure and stays with the sign-off.

Two figures have no row in the specification, so the page reports them at every corner without a verdict: the output swing, which is the peak differential output amplitude at 1 MHz where the gain has fallen by 1 dB (template `swing.sch`), and the input common-mode range, which is the lowest and highest VICM with the 1 MHz gain within 1 dB of its value at 1.2 V (template `vicm.sch`). Any figure that a template writes and names under its parameter's `spec` in the sheet, and that no row names, is reported in the same way. The two templates have no bench in `benches/lna`, so neither CI nor the sign-off runs them. At tt the page gives a swing of 1.379 V and a range of 0.5105 to 2.308 V (`make datasheet` on 2026-12-21, CACE run `RUN_2026-12-21_12-11-48`). `tests/test_datasheet.py` reads these tt figures back from the page and compares them with a second method in ngspice on the schematic, which takes about 20 s (`doc/lna.rst`).

The same two figures after extraction come from `make datasheet-extracted`, which runs copies of the two templates in `benches/lna_extracted` with `signoff sim` on the extracted layout at every corner and saves the output in `build/datasheet/lna-extracted.txt`. The copies leave out CACE's setup block and the line that writes CACE's data file, and `tests/test_datasheet.py` holds them to the templates otherwise. Their configuration, `benches/lna_extracted/lna.toml`, lies outside `signoff/`, so CI does not run it. `make datasheet` then reads the saved output and gives the figures in a section of their own, and it fails for the LNA when the file is missing or lacks a figure at a corner. At tt the range after extraction is 0.529 to 2.259 V and the swing 1.422 V (`make datasheet-extracted` on 2026-12-21, 24 minutes on 2 cores). A row that runs on the extracted layout alone, such as the LNA's supply drops, is left to the sign-off, as the area is.

Before these two templates a run took 3 to 6 minutes on 6 cores. The run named above took 12.5 minutes on 2 cores (`taskset -c 4,5 make datasheet`). The first run with the two templates took 20.5 minutes on 2 cores, and a CACE run of the two templates alone 9 minutes, the same day. The datasheet is not part of CI.

The PTAT core's page is `datasheets/ptat.md`, with `vptat` and the output current against temperature at the corners tt, slow and fast (`datasheets/ptat_vptat.png`, `datasheets/ptat_iout.png`). These are the corners of the limits with typical, slow and fast MOS, each at its own supply and with its own passives. The sheet `datasheets/ptat.yaml` runs the four benches of `benches/ptat`, copied into `datasheets/templates/ptat` in CACE's template form, on `views/ptat.spice` at the seven corners of `signoff/ptat.limits.toml`. A fifth template, `temperature_sweep.sch`, is the tempco bench writing one line of temperature, `vptat` and output current for each 5 C step. Each template places the clamps symbol as its bench does, but names it from the root (`CACE{root}/benches/ptat/ptat_clamps.sym`), because CACE netlists a copy of the template in its run folder. `tests/test_datasheet.py` holds every template to its bench's circuit, and the tempco, line and startup templates to their bench's control block.

`dc.sch` holds the `at` conditions of both its rows in one run. It takes the output current at 27 C and the corner's supply, and then the supply current at 3.6 V and the corner's temperature. The same template serves the mismatch row over 40 samples at tt, where its parameter sets the condition `mismatch` to `_mismatch` and sample k is seeded with k, as signoff seeds it. The tempco template also writes `vptat` at 27 C on its fitted line and the line's slope in mV/K, which the page reports without a verdict. The area is a layout figure and stays with the sign-off.

At tt the page gives an output current of 20.19 µA, a supply current of 44.76 µA, a slope of 3128 ppm/K (3.141 mV/K) and a sigma/mean of 0.0111 (`make datasheet BLOCK=ptat` on 2026-12-21, CACE run `RUN_2026-12-21_18-23-59`, which took 1 minute on 2 cores and gave the page of an earlier run with the former templates unchanged). `tests/test_datasheet.py` reads these back from the page. It compares the two currents at tt and slow and the sigma/mean at tt with `signoff sim signoff/ptat.toml dc --schematic`, within 0.1 % for the currents and 0.5 % for the sigma/mean, and the slope with the hand values 2·8·(k/q)·ln 8 = 2.87 mV/K and 1/T = 3332 ppm/K, within 12 and 10 %. The `signoff sim` runs take about 35 s on one core.

The ring oscillator's page is `datasheets/ring_oscillator.md`, with the frequency against temperature at typical, slow and fast MOS, each at 3.0, 3.3 and 3.6 V (`datasheets/ring_oscillator_frequency.png`). The sheet `datasheets/ring_oscillator.yaml` runs the two benches of `benches/ring_oscillator`, copied into `datasheets/templates/ring_oscillator` in CACE's template form, on `views/ring_oscillator.spice` at the seven corners of `signoff/ring_oscillator.limits.toml`. `osc.sch` runs its bench's control block once at the corner's supply and again from the transient on with the supply and `en` at 3.6 V, where the supply current row is judged, and `off.sch` runs at 3.6 V. A third template, `temperature_sweep.sch`, is the osc bench's frequency at -20, 5, 27, 55 and 85 C, run at the corners tt, slow and fast for their MOS models and at the condition `supply` for its supply. `tests/test_datasheet.py` holds every template to its bench's circuit and control block. At tt the page gives 49.22 MHz, a duty cycle of 49.56 % and 71.22 µA at 3.6 V (`make datasheet BLOCK=ring_oscillator` on 2026-12-21, CACE run `RUN_2026-12-21_16-32-15`, 1.6 minutes on 2 cores). Every figure of that run is within 0.001 % of the schematic's from `signoff sim signoff/ring_oscillator.toml osc --schematic` and `off --schematic` at the same corner, compared once by hand from the two runs' files and not by a test, and the sweep's frequencies at -20, 27 and 85 C equal those of the crossing study on the schematic (`doc/ring_oscillator.rst`) at the nine combinations of MOS corner and supply.

### Adding a block

A block is added with an entry in `BLOCKS` in `luzprim/datasheet.py` and a sheet. The entry gives the page's title, the first words of its opening sentence and the plots, each a CACE plot of one parameter that is copied beside the page as `NAME_*.png`. The list of plots may be empty. The table already holds `lna`, `ptat`, `ring_oscillator` and `frontend`, and the front end fails with "has no sheet" until its sheet is written. A template of the block includes its corner files as `CACE{root}/datasheets/corners/NAME/CACE{corner}.spice`, or `_mismatch.spice` for a run over mismatch samples. A template that serves both kinds of run includes `CACE{corner}CACE{mismatch}.spice` and seeds ngspice from `CACE{iterations}`, as the PTAT core's `dc.sch` does. A row's `at` conditions are held by its template, as the LNA's `dc.sch` holds vdd at 3.3 V, because the corner files set the corner's own supply and temperature. The sheet's `paths` should keep the block's staging and runs apart, under `build/datasheet/NAME`.

`tests/cases/datasheet/render_lna_pages.py` renders the LNA's page from the fixture run in `tests/cases/datasheet/run` and from the LNA's own sheet and limits with made-up figures. Its references were written by the code from before the datasheet took a block's name. The script builds its made-up figures under keys with the kind of run, which left the pages as they were, and `tests/test_datasheet.py` holds the page to them byte for byte. A CACE run of the LNA's sheet with these keys (`taskset -c 7 make datasheet BLOCK=lna` on 2026-12-21, 23.4 minutes on one core, before the section after extraction existed) gave every figure of the committed page again, and it was not committed. The same tests render the PTAT page from its own sheet on a stand-in CACE run.
