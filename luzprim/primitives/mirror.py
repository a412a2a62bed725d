"""Interdigitated cascoded MOS current mirror."""

import math
from dataclasses import dataclass

from .. import kit, views
from . import mos_array
from .mos_array import DUMMY, Finger, Row, nm

GENERATOR = "luzprim.primitives.mirror"

# reference and output units of the mirror row; the cascodes take the lower-case keys
REFERENCE, OUTPUT = "R", "O"

MIRROR_TRACKS = ("xr", "s", "xo")
CASCODE_TRACKS = ("dr", "xr", "xo", "do")
BARS = ("s", "g", "xr", "xo", "gc", "dr", "do")
PORTS = ("dr", "do", "g", "gc", "s", "b")


@dataclass(frozen=True)
class MirrorParams:
    name: str
    device: str
    w: float                # unit width, um
    l: float                # mirror length, um
    l_cascode: float        # cascode length, um
    ref: int = 1            # reference units, M of the ratio M:N
    out: int = 1            # output units, N of the ratio M:N
    rows: int = 1           # mirror rows, each with its cascode row above
    dummies: int = 1        # dummy units at each row end

    def __post_init__(self):
        spec = kit.device(self.device)
        for name in ("ref", "out", "rows", "dummies"):
            mos_array.check_count(name, getattr(self, name), 1)
        nearest = "{}:{}".format(*nearest_ratio(self.ref, self.out, self.rows))
        for name in ("ref", "out"):
            if getattr(self, name) % self.rows:
                raise ValueError(f"{name}: {getattr(self, name)} units cannot be spread evenly over "
                                 f"rows = {self.rows}; the nearest ratio that rows = {self.rows} can draw "
                                 f"is {nearest}")
        ref_per_row, out_per_row = self.ref // self.rows, self.out // self.rows
        if not drawable(self.ref, self.out, self.rows):
            raise ValueError(
                f"ref: {ref_per_row} reference and {out_per_row} output units in a row, both odd, cannot be "
                f"interdigitated about a common centroid in an odd number of rows ({self.rows}); "
                f"the nearest ratio that rows = {self.rows} can draw is {nearest}")
        mos_array.check_length("l", self.l, spec.l_min)
        mos_array.check_length("l_cascode", self.l_cascode, spec.l_min)
        mos_array.check_width("w", self.w, self.device, max(len(MIRROR_TRACKS), len(CASCODE_TRACKS)), 1)

    @property
    def ratio(self):
        return self.out / self.ref

    def fingers(self):
        width = nm(self.w)
        return {
            REFERENCE: Finger("xr", "g", "s", width),
            OUTPUT: Finger("xo", "g", "s", width),
            REFERENCE.lower(): Finger("dr", "gc", "xr", width),
            OUTPUT.lower(): Finger("do", "gc", "xo", width),
            DUMMY: Finger("b", "b", "b", width),
        }

    def patterns(self):
        """Mirror rows of R and O units, each a palindrome or the reverse of its partner row."""
        per_row = _row_pattern(self.ref // self.rows, self.out // self.rows)
        patterns = []
        for number in range(self.rows):
            # rows pair off from the outside in, the second of each pair reversed
            partner = self.rows - 1 - number
            patterns.append(per_row if number <= partner else per_row[::-1])
        return patterns


def drawable(ref, out, rows):
    """Whether ref and out units share out evenly over rows with a common centroid.

    Rows pair off as mirror images, and with an odd count the middle row has no partner,
    so it must read the same both ways, which a row of two odd counts cannot.
    """
    if ref % rows or out % rows:
        return False
    return not (rows % 2 and (ref // rows) % 2 and (out // rows) % 2)


def nearest_ratio(ref, out, rows):
    """The fewest units at the ratio ref:out that the rows can draw, as (ref, out)."""
    common = math.gcd(ref, out)
    ref, out = ref // common, out // common
    factor = next(factor for factor in range(1, 2 * rows + 1) if drawable(factor * ref, factor * out, rows))
    return factor * ref, factor * out


def _spread(ref, out):
    """ref R and out O units, the R units spread evenly."""
    count = ref + out
    return "".join(REFERENCE if (index + 1) * ref // count > index * ref // count else OUTPUT
                   for index in range(count))


def _row_pattern(ref, out):
    """A palindrome where the counts allow one, the odd count in the middle; else an even spread."""
    if ref % 2 and out % 2:
        return _spread(ref, out)
    centre = REFERENCE if ref % 2 else (OUTPUT if out % 2 else "")
    half = _spread(ref // 2, out // 2)
    return half + centre + half[::-1]


def rows(params, patterns):
    """Each mirror row with its cascode row above, in the same order."""
    drawn = []
    for pattern in patterns:
        drawn.append(Row(pattern, nm(params.l), MIRROR_TRACKS, ("g",)))
        drawn.append(Row(pattern.lower(), nm(params.l_cascode), CASCODE_TRACKS, ("gc",)))
    return drawn


def draw_mirror(params, patterns):
    """Draw the mirror for explicit rows of R and O units; mirror passes its own."""
    mos_array.check_patterns(patterns, params.rows, {REFERENCE: (params.ref, f"ref = {params.ref}"),
                                                     OUTPUT: (params.out, f"out = {params.out}")})
    return mos_array.draw_array(params.name, params.device, params.fingers(), rows(params, patterns),
                                params.dummies, BARS, PORTS)


def netlist(params, patterns=None):
    """One device per drawn unit, ng = 1, and the dummies with every terminal on the body."""
    spec = kit.device(params.device)
    fingers = params.fingers()
    instances = []
    count = {}
    for row in rows(params, patterns or params.patterns()):
        for key in [DUMMY] * params.dummies + list(row.pattern) + [DUMMY] * params.dummies:
            prefix = {"r": "CR", "o": "CO"}.get(key, key)
            count[prefix] = count.get(prefix, 0) + 1
            finger = fingers[key]
            nets = (finger.drain, finger.gate, finger.source, "b")
            instances.append(views.mos(f"M{prefix}{count[prefix]}", spec.model, *nets, finger.width, row.length))
    return instances


def symbol_pins(params):
    supply_side = "top" if kit.device(params.device).well == "nwell" else "bottom"
    sides = {"g": "left", "gc": "left", "dr": "right", "do": "right", "s": supply_side, "b": "bottom"}
    return [(port, sides[port]) for port in PORTS]


def mirror(params):
    layout, top, ports = draw_mirror(params, params.patterns())
    instances = netlist(params)
    generator = f"{GENERATOR} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, instances, symbol_pins(params), generator)
