# luzprim

luzprim draws analog structures for the IHP SG13G2 process with `klayout.db` and builds signed-off blocks from them. Each structure is drawn from one parameter set, and the same parameter set writes its layout, its SPICE subcircuit and its xschem symbol, so the layout cannot drift from its schematic. The devices are the kit's 3.3 V thick-oxide MOS (`sg13_hv_nmos`, `sg13_hv_pmos`), placed through the kit's `SG13_dev` PCells.

The first block will be the differential LNA of a photoacoustic receiver. Today the library holds its base and the common-centroid differential pair.

## Setup and tests

On a fresh machine these two commands do all the set-up:

```
make        # creates .venv, draws every cell into build/gds/ and writes its views into build/views/
make test   # runs the tests
```

`make views` copies the built views into `views/`, where they are committed. `make signoff` runs `signoff run` on every configuration in `signoff/`.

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
| `luzprim/` | the library: `kit.py`, `draw.py`, `cell.py`, `views.py`, `primitives/`, `catalog.py`, `cli.py`, and `centroid.py`, which measures the gate centroids of a built pair |
| `views/` | generated subcircuits and symbols, committed |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `doc/` | design documents |
| `tests/` | pytest tests, with `cases/` for inputs the project writes |

## Differential pair

`diff_pair` places the units of sides A and B in rows that alternate ABBA and BAAB, so both centroids fall on the centre of the array. Each row has at least one dummy unit at each end, tie rows above and below, and tie columns at both ends, so no diffusion is more than 20 µm from a tie. The kit's DRC deck tests LU.b only for some part of each diffusion and has no LU.a, so `diff_pair` holds the rule itself by refusing a unit width above 38.6 µm, where the middle of a finger would lie more than 20 µm from the tie row below. With `sources = "shared"` the row is one diffusion with a common source; with `sources = "separate"` each side gets its own source port and A and B never share diffusion, which is the form for a cascode pair. `w_a` gives side A its own unit width.

| Port | Description |
|---|---|
| `da`, `db` | drains of sides A and B |
| `ga`, `gb` | gates of sides A and B |
| `s` | common source (`sa`, `sb` in the separate form) |
| `b` | body: the NWell of a PMOS pair, the substrate of an NMOS pair |

The netlist writes one device per drawn unit with `ng = 1`, because the kit's mismatch model draws its length term once per instance. The dummies have every terminal on the body.
