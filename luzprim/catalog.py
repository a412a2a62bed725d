"""Primitive cells built and signed off on their own."""

import tomllib
from pathlib import Path
from typing import NamedTuple

from .primitives.capacitor_array import CapacitorArrayParams, capacitor_array
from .primitives.device_rows import GENERATOR as ROWS_GENERATOR
from .primitives.device_rows import device_rows
from .primitives.diff_pair import DiffPairParams, diff_pair
from .primitives.guard_ring import GuardRingParams, guard_ring
from .primitives.mirror import MirrorParams, mirror
from .primitives.resistor_array import ResistorArrayParams, resistor_array
from .primitives.stage_rows import GENERATOR as STAGES_GENERATOR
from .primitives.stage_rows import Stage, StageRowsParams, stage_rows

ROOT = Path(__file__).resolve().parent.parent

# The LNA's pairs and sense resistors come from the parameter set that the sizing writes
# (make sizing), so a change of the specification or the tables reaches them.
LNA_PARAMS = ROOT / "blocks" / "lna" / "params.toml"
LNA = tomllib.loads(LNA_PARAMS.read_text())

# The PTAT core's pair, mirror and resistors come from its own sizing (make ptat-sizing).
PTAT_PARAMS = ROOT / "blocks" / "ptat" / "params.toml"
PTAT = tomllib.loads(PTAT_PARAMS.read_text())

DIFF_PAIRS = (
    DiffPairParams("dp_pmos_small", "sg13_hv_pmos", w=4.0, l=0.5, units=2, rows=2, dummies=1),
    # the LNA's input pair, loads and cascodes (common gate drive, separate sources)
    *(DiffPairParams(name, LNA[part]["device"], w=LNA[part]["unit_w"], l=LNA[part]["l"],
                     units=LNA[part]["units"], rows=LNA[part]["rows"], dummies=dummies, sources=sources)
      for name, part, dummies, sources in (("dp_pmos_input", "input", 2, "shared"),
                                           ("dp_nmos_load", "load", 1, "shared"),
                                           ("dp_pmos_cascode", "cascode", 1, "separate"))),
    # side A at half width, the form of the planted input-W fault, kept clean in DRC and LVS
    DiffPairParams("dp_pmos_narrow_a", "sg13_hv_pmos", w=10.0, l=0.5, units=4, rows=2, dummies=1, w_a=5.0),
    # the widest unit the latch-up rules allow, at a long L, so the kit's deck checks the bound
    DiffPairParams("dp_pmos_widest", "sg13_hv_pmos", w=37.0, l=10.0, units=2, rows=2, dummies=1),
    DiffPairParams("dp_nmos_widest", "sg13_hv_nmos", w=37.0, l=10.0, units=2, rows=2, dummies=1),
    # the CMFB amplifier's input pair, 25 uA a side
    DiffPairParams("dp_pmos_cmfb", "sg13_hv_pmos", w=4.0, l=1.0, units=2, rows=2, dummies=1),
    # three rows, where alternating the track order cannot balance the sides
    DiffPairParams("dp_pmos_odd_rows", "sg13_hv_pmos", w=6.0, l=0.5, units=6, rows=3, dummies=1),
)

MIRRORS = (
    # the LNA's PMOS tail, 50 uA in and 1.0 mA out at the middle trim code
    MirrorParams("mir_pmos_tail", "sg13_hv_pmos", w=20.0, l=1.0, l_cascode=0.5, ref=1, out=20),
    # the LNA's NMOS bias mirror, 20 uA from ibias in and 50 uA out to the tail's reference
    MirrorParams("mir_nmos_bias", "sg13_hv_nmos", w=5.0, l=2.0, l_cascode=1.0, ref=2, out=5),
    # the CMFB amplifier's load, 1:1
    MirrorParams("mir_nmos_cmfb", "sg13_hv_nmos", w=5.0, l=2.0, l_cascode=1.0, ref=2, out=2),
    # 1:1 in two rows, RO below OR
    MirrorParams("mir_pmos_1to1", "sg13_hv_pmos", w=10.0, l=1.0, l_cascode=0.5, ref=2, out=2, rows=2),
    MirrorParams("mir_nmos_1to4", "sg13_hv_nmos", w=5.0, l=1.0, l_cascode=0.5, ref=1, out=4),
    # the PTAT core's ratioed pair, 2:16 without cascodes, each side on its own source
    MirrorParams("mir_nmos_ratio8", "sg13_hv_nmos", w=10.0, l=1.0, ref=2, out=16, rows=2, cascode=False,
                 sources="separate"),
    # three output groups on one cascode gate, in two rows that reverse each other
    MirrorParams("mir_pmos_multi", "sg13_hv_pmos", w=6.0, l=2.0, l_cascode=1.0, ref=2, out=(2, 8, 2), rows=2),
    # a fixed group and groups of 1, 2 and 4 units, each with a cascode gate of its own
    MirrorParams("mir_pmos_trim", "sg13_hv_pmos", w=10.0, l=1.0, l_cascode=0.5, ref=2, out=(4, 1, 2, 4),
                 cascode_gates="separate"),
    # the PTAT core's pair, narrow diode and K times wider device on sources of their own
    MirrorParams("mir_ptat_pair", PTAT["pair"]["device"], w=PTAT["pair"]["unit_w"], l=PTAT["pair"]["l"],
                 ref=PTAT["pair"]["ref"], out=PTAT["pair"]["out"], rows=PTAT["pair"]["rows"], cascode=False,
                 sources="separate"),
    # the PTAT core's PMOS mirror: the wide device's branch in, the diode's, iout and vptat out
    MirrorParams("mir_ptat_mirror", PTAT["mirror"]["device"], w=PTAT["mirror"]["unit_w"], l=PTAT["mirror"]["l"],
                 l_cascode=PTAT["mirror"]["l_cascode"], ref=PTAT["mirror"]["ref"],
                 out=tuple(PTAT["mirror"][group] for group in ("core", "iout", "vptat")),
                 rows=PTAT["mirror"]["rows"]),
)

RESISTORS = (
    # the LNA's CM sense pair, ABBA
    ResistorArrayParams("res_lna_sense", w=LNA["sense"]["w"], l=LNA["sense"]["l"], units=LNA["sense"]["units"],
                        resistors=2, connection="series", dummies=1),
    # eight matched units, four resistors of two units each, ABCDDCBA
    ResistorArrayParams("res_match8", w=1.0, l=4.0, units=2, resistors=4, connection="series", dummies=1),
    ResistorArrayParams("res_series_pair4", w=0.5, l=2.0, units=4, resistors=2, connection="series", dummies=2),
    ResistorArrayParams("res_parallel_pair", w=2.0, l=5.0, units=4, resistors=2, connection="parallel"),
    # the PTAT core's resistor (A) in the middle of the vptat resistor's pieces, all of one unit
    ResistorArrayParams("res_ptat", w=PTAT["resistor"]["w"], l=PTAT["resistor"]["l"],
                        units=PTAT["resistor"]["core_units"],
                        resistors=1 + PTAT["resistor"]["vptat_units"] // PTAT["resistor"]["core_units"],
                        connection="series", dummies=1),
)

CAPACITORS = (
    # the LNA's CM loop Miller capacitor, 16 units of 7.9 um, about 1.5 pF; it matches nothing,
    # so it has no dummy ring and its top plate can leave the array on TopMetal1
    CapacitorArrayParams("cap_lna_cc", w=7.9, rows=4, columns=4, dummies=False),
    CapacitorArrayParams("cap_8x8", w=5.0, rows=8, columns=8, dummies=False),
)


class DeviceRows(NamedTuple):
    name: str
    model: str
    ports: tuple
    stack: tuple
    widest_unit: float


# Loose devices at the limits of device_rows, so that the kit's deck checks them on every run
DEVICE_ROWS = (
    # the widest unit of a row with three gate tracks (LU.a)
    DeviceRows("rows_pmos_widest", "sg13_hv_pmos", ("vdd", "g1", "g2", "g3", "d1", "d2", "d3", "b"), (
        ("mp_first", "sg13_hv_pmos", "d1", "g1", "vdd", "vdd", 36.3, 10.0),
        ("mp_second", "sg13_hv_pmos", "d2", "g2", "vdd", "vdd", 36.3, 10.0),
        ("mp_third", "sg13_hv_pmos", "d3", "g3", "vdd", "vdd", 36.3, 10.0),
    ), 36.3),
    # The narrowest unit, alone in one row and on the middle track of the other, where its
    # stripe needs Metal1 beyond the finger (M1.d).
    DeviceRows("rows_nmos_narrow", "sg13_hv_nmos", ("vss", "g1", "g2", "d1", "d2", "d3", "b"), (
        ("mn_narrow", "sg13_hv_nmos", "d1", "g1", "vss", "vss", 0.3, 0.45),
        ("mn_narrow_long", "sg13_hv_nmos", "d2", "g2", "vss", "vss", 0.3, 10.0),
        ("mn_wide", "sg13_hv_nmos", "d3", "g1", "vss", "vss", 5.0, 0.45),
    ), 5.0),
)

# A three-stage ring behind a NAND with a two-finger buffer, at the shortest length and the
# narrowest fingers the form allows, where the NAND's inner stripe needs Metal1 beyond its finger
STAGE_ROWS = (
    StageRowsParams("stages_ring3", (
        Stage("nand", "nand", ("ring_3", "en"), "ring_1"),
        Stage("inverter_2", "inverter", ("ring_1",), "ring_2"),
        Stage("inverter_3", "inverter", ("ring_2",), "ring_3"),
        Stage("buffer", "inverter", ("ring_3",), "probe", 2),
    ), ("en", "probe", "vdd", "vss"), wn=0.3, wp=0.3, l=0.9),
)

# rings around catalog cells: the cell, then the ring
RINGS = (
    ("dp_pmos_input", GuardRingParams("gr_dp_pmos_input", "nwell", "b")),
    ("dp_nmos_load", GuardRingParams("gr_dp_nmos_load", "psub", "b")),
    ("mir_pmos_tail", GuardRingParams("gr_mir_pmos_tail", "psub", "sub")),
    # The least spacing around a resistor array, whose tie ring's pSD reaches its edge, so the
    # kit's deck checks guard_ring.least_spacing on every run. The n-well ring brings a net of
    # its own (NW.f binds) and the substrate ring shares the array's body (pSD.b binds).
    ("res_match8", GuardRingParams("gr_res_match8_nwell", "nwell", "vdd", width=0.42, spacing=0.3)),
    ("res_match8", GuardRingParams("gr_res_match8_psub", "psub", "b", width=0.42, spacing=0.49)),
)

# Known reasons for twin couplings that differ, printed beside each miss in the coupling table
COUPLING_MISSES = {
    "dp_pmos_narrow_a": "Side A is drawn at half the width of side B on purpose, so its drains and "
                        "gates are smaller than their twins.",
    "dp_pmos_odd_rows": "With three rows the track order of the middle row has no twin row, so da's "
                        "track lies next to the tie row below in two rows and db's in one.",
}


def builders():
    """Cell name to a function that draws it."""
    table = {}
    for params in DIFF_PAIRS:
        table[params.name] = (lambda p=params: diff_pair(p))
    for params in MIRRORS:
        table[params.name] = (lambda p=params: mirror(p))
    for params in RESISTORS:
        table[params.name] = (lambda p=params: resistor_array(p))
    for params in CAPACITORS:
        table[params.name] = (lambda p=params: capacitor_array(p))
    for params in DEVICE_ROWS:
        table[params.name] = (lambda p=params: device_rows(p.name, p.model, p.ports, p.stack, p.widest_unit,
                                                           f"{ROWS_GENERATOR} from luzprim.catalog.DEVICE_ROWS"))
    for params in STAGE_ROWS:
        table[params.name] = (lambda p=params: stage_rows(p, f"{STAGES_GENERATOR} from luzprim.catalog.STAGE_ROWS"))
    for inner, params in RINGS:
        table[params.name] = (lambda inner=inner, p=params: guard_ring(table[inner](), p))
    return table
