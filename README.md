# luzprim

luzprim draws analog structures for the IHP SG13G2 process with `klayout.db` and builds signed-off blocks from them. Each structure is drawn from one parameter set, and the same parameter set writes its layout, its SPICE subcircuit and its xschem symbol, so the layout cannot drift from its schematic. The devices are the kit's 3.3 V thick-oxide MOS (`sg13_hv_nmos`, `sg13_hv_pmos`), placed through the kit's `SG13_dev` PCells.

The first block will be the differential LNA of a photoacoustic receiver. Today the library holds its base and the common-centroid differential pair.

## Setup and tests

On a fresh machine these two commands do all the set-up:

```
make        # creates .venv, draws every cell into build/gds/ and writes its views into build/views/
make test   # runs the tests
```

`make views` copies the built views into `views/`, where they are committed. `make signoff` runs `signoff run` on every configuration in `signoff/`. After a run of the primitives, `make couplings RUN="..."` rewrites the table of extracted couplings of the pairs, naming the run it came from.

## Tools

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification table, rebuilt views and the lock |
| the IHP SG13G2 kit under `$PDK_ROOT` | PCells, models, DRC and LVS decks, xschem symbols |
| KLayout, Magic, Netgen, ngspice | run by `signoff` |
| xschem | netlisting the generated symbols in the tests |
| Python 3.11 | the library, from PyPI: `klayout`, `numpy`, `pytest`, and `psutil`, which the kit's PCell code imports |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which `.ci/run` prints at the end of every run.

## Layout of the repository

| Path | Contents |
|---|---|
| `luzprim/` | the library: `kit.py`, `draw.py`, `cell.py`, `views.py`, `primitives/` (with `mos_array.py`, the rows, ties and bars that every MOS primitive shares), `catalog.py`, `cli.py`, `centroid.py`, which measures the gate centroids of a built pair, and `couplings.py`, which reads the extracted couplings of the pairs |
| `views/` | generated subcircuits and symbols, committed |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `doc/` | design documents |
| `tests/` | pytest tests, with `cases/` for inputs the project writes |

## Differential pair

`diff_pair` places the units of sides A and B in rows that alternate ABBA and BAAB, so both centroids fall on the centre of the array. Each row has at least one dummy unit at each end, tie rows above and below, and tie columns at both ends. With `sources = "shared"` the row is one diffusion with a common source; with `sources = "separate"` each side gets its own source port and A and B never share diffusion, which is the form for a cascode pair. `w_a` gives side A its own unit width.

No point of a finger may lie more than 20 µm from a tie (LU.a in an NWell, LU.b on the substrate). The farthest point lies midway between the tie rows below and above, 0.7 µm and 2.3 µm from the finger, so the widest unit is 37.0 µm. `mos_array.width_limit` holds this bound for every MOS primitive, and a wider `w` or `w_a` is refused with the rule's name. The kit's DRC deck, as signoff runs it, reports LU.a on a PMOS pair one grid step wider (37.01 µm at L = 10 µm, a probe outside the catalog), but passed the NMOS pair of the same size, so for NMOS the generator's bound is the only guard. The catalog keeps a 37.0 µm pair at L = 10 µm of each type, so the deck checks the PMOS bound on every run.

The source and drain tracks over the fingers run `da, s, db` (or `da, sa, sb, db`), and odd rows take the reverse order for the tracks and the two gate tracks above. The Metal3 bars run `ga, da, s, db, gb` outward from the array at the left end and in the reverse order at the right end. Every net of side A then has the same neighbours as its twin on side B once the row count is even. With an odd row count one row is left over, and its track order favours one side. The table of extracted couplings is in `doc/diff_pair_couplings.md`.

| Port | Description |
|---|---|
| `da`, `db` | drains of sides A and B |
| `ga`, `gb` | gates of sides A and B |
| `s` | common source (`sa`, `sb` in the separate form) |
| `b` | body: the NWell of a PMOS pair, the substrate of an NMOS pair |

The netlist writes one device per drawn unit with `ng = 1`, because the kit's mismatch model draws its length term once per instance. The dummies have every terminal on the body.
