"""Common-centroid MOS differential pair."""

from dataclasses import dataclass

from .. import kit, views
from . import mos_array
from .mos_array import DUMMY, Finger, Row, nm

GENERATOR = "luzprim.primitives.diff_pair"


@dataclass(frozen=True)
class DiffPairParams:
    name: str
    device: str
    w: float                # unit width, um
    l: float                # length, um
    units: int              # units per side
    rows: int = 2
    dummies: int = 1        # dummy units at each row end
    w_a: float = None       # unit width of side A alone, um
    sources: str = "shared"  # "shared", or "separate" for a cascode pair

    def __post_init__(self):
        spec = kit.device(self.device)
        for name in ("units", "rows", "dummies"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise ValueError(f"{name}: {value!r} is not a whole number")
        if self.units < 2:
            raise ValueError(f"units: {self.units} is below the limit of 2 per side, "
                             "the fewest that have a common centroid")
        if self.rows < 1:
            raise ValueError(f"rows: {self.rows} is below the limit of 1")
        if self.dummies < 1:
            raise ValueError(f"dummies: {self.dummies} is below the limit of 1 at each row end")
        if self.sources not in ("shared", "separate"):
            raise ValueError(f"sources: {self.sources!r} is neither 'shared' nor 'separate'")
        if self.units % self.rows:
            raise ValueError(f"units: {self.units} per side cannot be spread evenly over rows = {self.rows}")
        if self.rows % 2 and (self.units // self.rows) % 2:
            raise ValueError(
                f"units: {self.units // self.rows} per side in each of an odd number of rows ({self.rows}) "
                "has no common centroid; use an even number of rows or an even count per row")
        mos_array.check_length("l", self.l, spec.l_min)
        for name in ("w", "w_a"):
            if name == "w" or self.w_a is not None:
                mos_array.check_width(name, getattr(self, name), self.device,
                                      len(self.sd_nets), len(self.gate_nets))

    @property
    def sd_nets(self):
        """Source and drain tracks, bottom to top, mirror-symmetric between the sides."""
        return ("da", "s", "db") if self.sources == "shared" else ("da", "sa", "sb", "db")

    @property
    def gate_nets(self):
        return ("ga", "gb")

    @property
    def bar_nets(self):
        """Metal3 bars from the array outward, mirror-symmetric between the sides."""
        return ("ga",) + self.sd_nets + ("gb",)

    @property
    def ports(self):
        return ("da", "db", "ga", "gb") + (("s",) if self.sources == "shared" else ("sa", "sb")) + ("b",)

    @property
    def w_side(self):
        return {"A": nm(self.w if self.w_a is None else self.w_a), "B": nm(self.w), DUMMY: nm(self.w)}

    def fingers(self):
        source = {"A": "s", "B": "s"} if self.sources == "shared" else {"A": "sa", "B": "sb"}
        table = {side: Finger(f"d{side.lower()}", f"g{side.lower()}", source[side], self.w_side[side])
                 for side in "AB"}
        table[DUMMY] = Finger("b", "b", "b", self.w_side[DUMMY])
        return table

    def patterns(self):
        """Rows of A and B units: ABBA over BAAB, so both centroids fall on the array centre."""
        per_row = self.units // self.rows
        base = ("ABBA" * (per_row // 2 + 1))[:2 * per_row]
        swapped = base.translate(str.maketrans("AB", "BA"))
        return [base if row % 2 == 0 else swapped for row in range(self.rows)]


def draw_pair(params, patterns):
    """Draw the pair for explicit rows of A and B units; diff_pair passes its ABBA rows."""
    setting = f"units = {params.units} per side"
    mos_array.check_patterns(patterns, params.rows, {"A": (params.units, setting), "B": (params.units, setting)})
    rows = []
    for number, pattern in enumerate(patterns):
        # odd rows swap the track order, so an even row count balances the neighbours
        step = -1 if number % 2 else 1
        rows.append(Row(pattern, nm(params.l), params.sd_nets[::step], params.gate_nets[::step]))
    return mos_array.draw_array(params.name, params.device, params.fingers(), rows, params.dummies,
                                params.bar_nets, params.ports, full_bars=True)


def netlist(params, patterns=None):
    """One device per drawn unit, ng = 1, and the dummies with every terminal on the body."""
    spec = kit.device(params.device)
    fingers = params.fingers()
    instances = []
    count = {"A": 0, "B": 0, DUMMY: 0}
    for pattern in patterns or params.patterns():
        for side in [DUMMY] * params.dummies + list(pattern) + [DUMMY] * params.dummies:
            count[side] += 1
            finger = fingers[side]
            nets = (finger.drain, finger.gate, finger.source, "b")
            instances.append(views.mos(f"M{side}{count[side]}", spec.model, *nets, finger.width, nm(params.l)))
    return instances


def symbol_pins(params):
    sides = {"ga": "left", "gb": "left", "da": "right", "db": "right", "b": "bottom"}
    return [(port, sides.get(port, "top")) for port in params.ports]


def diff_pair(params):
    layout, top, ports = draw_pair(params, params.patterns())
    instances = netlist(params)
    generator = f"{GENERATOR} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, instances, symbol_pins(params), generator)
