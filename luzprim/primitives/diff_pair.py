"""Common-centroid MOS differential pair."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit, views
from ..cell import Cell, Port

GENERATOR = "luzprim.primitives.diff_pair"

# Vertical plan of one row, in nm above the bottom of its diffusion
HEAD_CONTACT = 300          # gate contact above the tallest finger (Cnt.e with margin)
TRACK_WIDTH = 400
TRACK_PITCH = 700
GATE_TRACK_START = 1100     # first gate track centre above the tallest finger
TIE_HEIGHT = 500
TIE_ABOVE = 2300            # tie diffusion above the tallest finger
TIE_BELOW = 700             # tie diffusion below the next row (pSD.d plus the PCell's pSD)

# Horizontal plan
ISLAND_GAP = kit.RULES["Act.b"]
TIE_GAP = 600               # dummy diffusion to the tie column
BAR_WIDTH = 500
BAR_PITCH = 1000
BAR_GAP = 800               # tie column to the first Metal3 bar
WELL_MARGIN = 700           # NWell and ThickGateOx beyond the ties (NW.e1, 0.62 um inside ThickGateOx)
TIE_CONTACT_INSET = 130     # tie edge to its contacts, so Metal1 ends enclose them (M1.c1)


# The kit's deck tests LU.b only for some part of each diffusion and has no LU.a, so the
# widest finger is held here: its middle must lie within the rule of the tie row below.
LU_DISTANCE = min(kit.RULES["LU.a"], kit.RULES["LU.b"])
W_MAX = 2 * (LU_DISTANCE - TIE_BELOW)


def _nm(value_um):
    return int(round(value_um * 1000))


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
        self._check_length("l", self.l, spec.l_min)
        self._check_width("w", self.w, spec.w_min)
        if self.w_a is not None:
            self._check_width("w_a", self.w_a, spec.w_min)

    def _check_length(self, name, value, minimum):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a size in um")
        if _nm(value) % 10 or abs(_nm(value) - value * 1000) > 1e-6:
            raise ValueError(f"{name}: {value} um is not a multiple of 0.01 um")
        if _nm(value) < minimum:
            raise ValueError(f"{name}: {value} um is below the kit minimum of {minimum / 1000:g} um")

    def _check_width(self, name, value, kit_minimum):
        self._check_length(name, value, kit_minimum)
        if _nm(value) > W_MAX:
            raise ValueError(
                f"{name}: {value} um is above {W_MAX / 1000:g} um, beyond which the middle of a finger "
                f"lies more than {LU_DISTANCE / 1000:g} um from the tie rows (LU.a, LU.b)")
        if _nm(value) < self.track_span_min:
            raise ValueError(
                f"{name}: {value} um is below {self.track_span_min / 1000:g} um, the width that "
                f"{len(self.sd_nets)} source and drain tracks need over the diffusion")

    @property
    def sd_nets(self):
        return ("da", "s", "db") if self.sources == "shared" else ("da", "sa", "sb", "db")

    @property
    def track_span_min(self):
        return len(self.sd_nets) * TRACK_PITCH

    @property
    def ports(self):
        return ("da", "db", "ga", "gb") + (("s",) if self.sources == "shared" else ("sa", "sb")) + ("b",)

    @property
    def w_side(self):
        return {"A": _nm(self.w if self.w_a is None else self.w_a), "B": _nm(self.w), "D": _nm(self.w)}

    def patterns(self):
        """Rows of A and B units: ABBA over BAAB, so both centroids fall on the array centre."""
        per_row = self.units // self.rows
        base = ("ABBA" * (per_row // 2 + 1))[:2 * per_row]
        swapped = base.translate(str.maketrans("AB", "BA"))
        return [base if row % 2 == 0 else swapped for row in range(self.rows)]


def _islands(pattern, sources, widths):
    """Split a row into diffusion islands.

    Each island is (fingers, stripes): the fingers' sides, and a terminal ("S" or "D")
    for every stripe from the left end to the right end. Neighbours share a stripe only
    where the net and the width allow it.
    """
    islands = []
    fingers, stripes = [], []
    first = "D" if sources == "shared" else "S"
    for side in pattern:
        if fingers:
            shared = stripes[-1]
            previous = fingers[-1]
            same_width = widths[previous] == widths[side]
            joinable = same_width and (side == previous or (shared == "S" and sources == "shared"))
            if joinable:
                fingers.append(side)
                stripes.append("D" if shared == "S" else "S")
                continue
            islands.append((fingers, stripes))
        fingers, stripes = [side], [first, "S" if first == "D" else "D"]
    islands.append((fingers, stripes))
    return islands


def _stripe_net(terminal, sides, sources):
    """Net of a stripe from its terminal and the sides of the fingers beside it."""
    side = sides[0]
    if terminal == "D":
        return "da" if side == "A" else "db"
    if sources == "shared":
        return "s"
    return "sa" if side == "A" else "sb"


def draw_pair(params, patterns):
    """Draw the pair for explicit rows of A and B units; diff_pair passes its ABBA rows."""
    _check_patterns(params, patterns)
    layout = kit.new_layout()
    top = layout.create_cell(params.name)
    spec = kit.device(params.device)
    length = _nm(params.l)
    # stripe pitch of the PCells: the gate length plus a 380 nm source or drain
    pitch = length + 380
    widths = params.w_side
    tallest = max(widths.values())
    row_pitch = tallest + TIE_ABOVE + TIE_HEIGHT + TIE_BELOW
    tie_rows = []
    tracks = {}             # net -> list of track y centres
    x_extent = [None, None]
    pcells = {}

    def finger_cell(width):
        if width not in pcells:
            pcells[width] = kit.mos_pcell(layout, params.device, width, length)
        return pcells[width]

    def lift(side):
        # narrower fingers sit on the row's centre line, so A and B share one axis
        return (tallest - widths[side]) // 2

    def place_island(x, y, sides):
        """Fingers from the stripe centre x, each PCell overlapping its neighbour's stripe."""
        for index, side in enumerate(sides):
            origin = db.Point(x + index * pitch - kit.CONTACT_INSET - kit.RULES["Cnt.a"] // 2, y + lift(side))
            top.insert(db.CellInstArray(finger_cell(widths[side]).cell_index(), db.Trans(origin)))

    stripe_half = kit.CONTACT_INSET + kit.RULES["Cnt.a"] // 2      # active edge to stripe centre
    contact_half = kit.RULES["Cnt.a"] // 2
    stripe_metal = contact_half     # half the width of a PCell's source or drain Metal1
    riser = draw.via_pad("Via1")    # gate risers as wide as the Via1 pads they end in
    gap_pitch = 2 * stripe_half + ISLAND_GAP

    for row, pattern in enumerate(patterns):
        y = row * row_pitch
        sd_order = list(params.sd_nets)
        gate_order = ["ga", "gb"]
        if row % 2:
            sd_order.reverse()
            gate_order.reverse()

        # source and drain tracks over the diffusion
        sd_y = {}
        first = tallest // 2 - (len(sd_order) - 1) * TRACK_PITCH // 2
        for index, net in enumerate(sd_order):
            sd_y[net] = draw.on_grid(y + first + index * TRACK_PITCH)
            tracks.setdefault(net, []).append(sd_y[net])
        gate_y = {}
        for index, net in enumerate(gate_order):
            gate_y[net] = y + tallest + GATE_TRACK_START + index * TRACK_PITCH
            tracks.setdefault(net, []).append(gate_y[net])

        islands = [(["D"] * params.dummies, ["R"] * (params.dummies + 1))]
        islands += _islands(pattern, params.sources, widths)
        islands += [(["D"] * params.dummies, ["R"] * (params.dummies + 1))]

        x = 0
        tie_above = y + tallest + TIE_ABOVE
        tie_below = y - TIE_BELOW - TIE_HEIGHT
        for number, (sides, terminals) in enumerate(islands):
            if number:
                x += gap_pitch
            place_island(x, y, sides)
            for index, terminal in enumerate(terminals):
                stripe_x = x + index * pitch
                if terminal == "R":
                    # dummy source and drain down to the tie below
                    draw.box(top, "Metal1", stripe_x - stripe_metal, tie_below + TIE_HEIGHT // 2,
                             stripe_x + stripe_metal, y + lift("D") + 10)
                    continue
                beside = [sides[i] for i in (index - 1, index) if 0 <= i < len(sides)]
                net = _stripe_net(terminal, beside, params.sources)
                draw.via(top, "Via1", stripe_x, sd_y[net])
            for index, side in enumerate(sides):
                gate_x = x + index * pitch + pitch // 2
                head_bottom = y + lift(side) + widths[side]
                contact_y = y + tallest + HEAD_CONTACT
                half = length // 2
                draw.box(top, "GatPoly", gate_x - half, head_bottom, gate_x + half,
                         contact_y + kit.RULES["Cnt.a"] + kit.RULES["Cnt.d"])
                draw.box(top, "Cont", gate_x - contact_half, contact_y, gate_x + contact_half,
                         contact_y + kit.RULES["Cnt.a"])
                pad_bottom = contact_y - kit.RULES["M1.c1"]
                if side == "D":
                    draw.box(top, "Metal1", gate_x - riser, pad_bottom, gate_x + riser, tie_above + TIE_HEIGHT // 2)
                else:
                    net = "ga" if side == "A" else "gb"
                    draw.box(top, "Metal1", gate_x - riser, pad_bottom, gate_x + riser, gate_y[net])
                    draw.via(top, "Via1", gate_x, gate_y[net])
            x += (len(terminals) - 1) * pitch
            if x_extent[0] is None:
                x_extent[0] = -stripe_half
        x_extent[1] = max(x_extent[1] or 0, x + stripe_half)
        tie_rows.append(tie_below)
        if row == len(patterns) - 1:
            tie_rows.append(tie_above)

    # tie rows and the tie columns that join them
    tie_left = x_extent[0] - TIE_GAP - TIE_HEIGHT
    tie_right = x_extent[1] + TIE_GAP + TIE_HEIGHT
    bottom, top_y = tie_rows[0], tie_rows[-1] + TIE_HEIGHT
    columns = ((tie_left, tie_left + TIE_HEIGHT), (tie_right - TIE_HEIGHT, tie_right))
    for column_x0, column_x1 in columns:
        _tie(top, spec.well, column_x0, bottom, column_x1, top_y)
    for tie_y in tie_rows:
        # contacts stop short of the columns' own contacts
        _tie(top, spec.well, tie_left, tie_y, tie_right, tie_y + TIE_HEIGHT,
             contacts_x=(columns[0][1] + kit.RULES["Cnt.b"], columns[1][0] - kit.RULES["Cnt.b"]))

    # wells around the whole array
    well = (tie_left - WELL_MARGIN, bottom - WELL_MARGIN, tie_right + WELL_MARGIN, top_y + WELL_MARGIN)
    draw.box(top, "ThickGateOx", *well)
    if spec.well == "nwell":
        draw.box(top, "NWell", *well)

    # Metal3 bars at both ends, one per net, joined to every track of the net
    ports = []
    bar_nets = list(params.sd_nets) + ["ga", "gb"]
    for index, net in enumerate(bar_nets):
        offset = BAR_GAP + index * BAR_PITCH
        left_x = tie_left - offset - BAR_WIDTH // 2
        right_x = tie_right + offset + BAR_WIDTH // 2
        low = min(tracks[net]) - TRACK_WIDTH // 2
        high = max(tracks[net]) + TRACK_WIDTH // 2
        for bar_x in (left_x, right_x):
            draw.box(top, "Metal3", bar_x - BAR_WIDTH // 2, low, bar_x + BAR_WIDTH // 2, high)
            for track_y in tracks[net]:
                draw.via(top, "Via2", bar_x, track_y)
        for track_y in tracks[net]:
            draw.box(top, "Metal2", left_x - BAR_WIDTH // 2, track_y - TRACK_WIDTH // 2,
                     right_x + BAR_WIDTH // 2, track_y + TRACK_WIDTH // 2)
        draw.label(top, "Metal3", net, left_x, (low + high) // 2)
        ports.append(Port(net, "Metal3", db.Box(left_x - BAR_WIDTH // 2, low, left_x + BAR_WIDTH // 2, high)))
    body_y = tie_rows[0] + TIE_HEIGHT // 2
    draw.label(top, "Metal1", "b", (tie_left + tie_right) // 2, body_y)
    ports.append(Port("b", "Metal1", db.Box(tie_left, tie_rows[0], tie_right, tie_rows[0] + TIE_HEIGHT)))

    ordered = sorted(ports, key=lambda port: params.ports.index(port.name))
    return layout, top, ordered


def _tie(cell, well, x0, y0, x1, y1, contacts_x=None):
    """A body tie strip: n+ in the NWell of a PMOS array, p+ beside an NMOS array."""
    draw.box(cell, "Activ", x0, y0, x1, y1)
    draw.box(cell, "Metal1", x0 + 50, y0 + 50, x1 - 50, y1 - 50)
    inset = TIE_CONTACT_INSET
    left, right = contacts_x if contacts_x else (x0 + inset, x1 - inset)
    draw.contacts(cell, left, y0 + inset, right, y1 - inset)
    if well == "psub":
        grow = kit.RULES["pSD.c"]
        draw.box(cell, "pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def _check_patterns(params, patterns):
    if len(patterns) != params.rows:
        raise ValueError(f"patterns: {len(patterns)} rows drawn for rows = {params.rows}")
    for pattern in patterns:
        if not pattern or set(pattern) - {"A", "B"}:
            raise ValueError(f"patterns: row {pattern!r} holds something other than A and B units")
    text = "".join(patterns)
    if text.count("A") != params.units or text.count("B") != params.units:
        raise ValueError(f"patterns: {text.count('A')} A and {text.count('B')} B units drawn "
                         f"for units = {params.units} per side")


def netlist(params, patterns=None):
    """One device per drawn unit, ng = 1, and the dummies with every terminal on the body."""
    spec = kit.device(params.device)
    length = _nm(params.l)
    widths = params.w_side
    source = {"A": "s", "B": "s"} if params.sources == "shared" else {"A": "sa", "B": "sb"}
    instances = []
    count = {"A": 0, "B": 0, "D": 0}
    for pattern in patterns or params.patterns():
        for side in ["D"] * params.dummies + list(pattern) + ["D"] * params.dummies:
            count[side] += 1
            name = f"M{side}{count[side]}"
            if side == "D":
                nets = ("b", "b", "b", "b")
            else:
                lower = side.lower()
                nets = (f"d{lower}", f"g{lower}", source[side], "b")
            instances.append(views.mos(name, spec.model, *nets, widths[side], length))
    return instances


def symbol_pins(params):
    sides = {"ga": "left", "gb": "left", "da": "right", "db": "right", "b": "bottom"}
    return [(port, sides.get(port, "top")) for port in params.ports]


def diff_pair(params):
    layout, top, ports = draw_pair(params, params.patterns())
    instances = netlist(params)
    generator = f"{GENERATOR} from {params!r}"
    return Cell(
        name=params.name,
        layout=layout,
        top=top,
        ports=ports,
        spice=views.subcircuit(params.name, params.ports, instances, generator),
        symbol=views.symbol(params.name, symbol_pins(params), generator),
        devices=instances,
    )
