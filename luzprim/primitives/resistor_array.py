"""Matched rppd resistors interleaved in one row, with dummies and a substrate tie ring."""

import re
import string
from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit, views
from ..cell import Port
from . import mos_array
from .mos_array import nm

GENERATOR = "luzprim.primitives.resistor_array"

MODEL = "rppd"
PCELL = "rppd"
CONNECTIONS = ("series", "parallel")
LETTERS = string.ascii_uppercase
BODY = "b"
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")

# Sheet resistance of the kit's rppd corners, ohm per square (cornerRES.lib)
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
# The kit's rppd subcircuit widens the drawn body by 6 nm and its r3_cmc card (xw) by
# another 6 nm, and each head adds 35 ohm um. The kit's symbol and PCell label count only
# the first 6 nm, so they read 0.5 % above the simulator at w = 1 um.
WIDTH_BIAS = 12             # nm
HEAD_RESISTANCE = 35.0      # ohm um, per end
# temperature coefficients of the body (tc1, tc2) and of the heads (tc1rc), about 27 C
BODY_TC = (170e-6, 0.4e-6)
HEAD_TC = -950e-6

# rppd PCell outline with b = 0: heads of GatPoly beyond both ends of the body
HEAD = 430                  # body end to the outer edge of the head and its Metal1
IMPLANT_OVER = 180          # pSD and EXTBlock beyond the head (Rppd.b, Rppd.d)
IMPLANT_END = 610           # body end to the outer edge of the head's pSD and EXTBlock
SALBLOCK_OVER = 200         # SalBlock beyond the body at its sides (Sal.c)

# Horizontal plan. The SalBlocks of neighbouring units abut, so they merge instead of
# leaving a gap under Sal.b.
UNIT_SPACE = 2 * SALBLOCK_OVER
RAIL_BAR = 700              # body edge of the outer unit to the dummy rail's Metal1 bar
COLUMN_GAP = 1200           # body edge of the outer unit to the tie column

# Vertical plan
TRACK_WIDTH = 400
TRACK_PITCH = 700
TRACK_START = 500           # head edge to the first track centre
TIE_GAP = 400               # last track edge to the tie row
TIE_WIDTH = mos_array.TIE_HEIGHT
RISER = draw.via_pad("Via1")    # half width of a riser, as wide as the Via1 pad it ends in


def check_name(name, value):
    if not isinstance(value, str) or not NET_NAME.fullmatch(value):
        raise ValueError(f"{name}: {value!r} is not a lower-case name")


def resistor_ports(count):
    """End names of each resistor, a1 and a2 for the first."""
    return [(f"{letter.lower()}1", f"{letter.lower()}2") for letter in LETTERS[:count]]


def default_pattern(resistors, units):
    """A palindrome of blocks ABC.. and ..CBA taking turns, one unit of each resistor per block."""
    if resistors == 1:
        return LETTERS[0] * units
    letters = LETTERS[:resistors]
    half = "".join(letters if block % 2 == 0 else letters[::-1] for block in range(units // 2))
    return half + half[::-1]


def offsets(pattern):
    """Twice the centroid position of each letter relative to the row's centre, in unit pitches."""
    middle = len(pattern) - 1
    result = {}
    for position, letter in enumerate(pattern):
        result[letter] = result.get(letter, 0) + 2 * position - middle
    return result


@dataclass(frozen=True)
class ResistorArrayParams:
    name: str
    w: float                    # unit width, um
    l: float                    # unit length, um
    units: int = 2              # units per resistor
    resistors: int = 2
    connection: str = "series"  # units of a resistor joined "series" or "parallel"
    dummies: int = 1            # dummy units at each row end
    dummy_net: str = BODY       # rail the dummies' ends tie to
    pattern: str = ""           # resistor letters from left to right; empty for the default

    def __post_init__(self):
        check_name("name", self.name)
        mos_array.check_length("w", self.w, kit.RULES["Rppd.a"])
        mos_array.check_length("l", self.l, kit.RULES["Rppd.e"])
        for name in ("units", "resistors", "dummies"):
            mos_array.check_count(name, getattr(self, name), 1)
        if self.resistors > len(LETTERS):
            raise ValueError(f"resistors: {self.resistors} is above the limit of {len(LETTERS)}")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection: {self.connection!r} is neither 'series' nor 'parallel'")
        check_name("dummy_net", self.dummy_net)
        ends = [end for pair in resistor_ports(self.resistors) for end in pair]
        if self.dummy_net in ends:
            raise ValueError(f"dummy_net: {self.dummy_net!r} is the end of a resistor")
        if re.fullmatch(r"[a-z]_[0-9]+", self.dummy_net) and self.dummy_net[0].upper() in self.letters:
            raise ValueError(f"dummy_net: {self.dummy_net!r} has the form of a joint inside a resistor")
        if not isinstance(self.pattern, str):
            raise ValueError(f"pattern: {self.pattern!r} is not a string of resistor letters")
        if self.pattern:
            check_pattern(self, self.pattern)
            unbalanced = [letter for letter, offset in offsets(self.pattern).items() if offset]
            if unbalanced:
                raise ValueError(f"pattern: {self.pattern!r} puts the centroid of {', '.join(unbalanced)} "
                                 "off the row's centre; each resistor's units must balance about it")
        elif self.resistors > 1 and self.units % 2:
            raise ValueError(f"units: {self.units} per resistor, an odd count, has no default common-centroid "
                             f"row for {self.resistors} resistors; use an even count or give a balanced pattern")
        longest = self.l_limit()
        if nm(self.l) > longest:
            raise ValueError(
                f"l: {self.l} um is above {longest / 1000:g} um, beyond which the middle of a unit lies "
                f"more than {kit.RULES['LU.b'] / 1000:g} um from both tie rows (latch-up rule LU.b)")

    @property
    def letters(self):
        return LETTERS[:self.resistors]

    @property
    def ports(self):
        names = [end for pair in resistor_ports(self.resistors) for end in pair]
        if self.dummy_net != BODY:
            names.append(self.dummy_net)
        return tuple(names + [BODY])

    def row(self):
        return self.pattern or default_pattern(self.resistors, self.units)

    def l_limit(self):
        """Longest unit whose body lies within the latch-up distance of a tie row everywhere."""
        below, above = level_counts(tracks(self, self.row()))
        fixed = 2 * (HEAD + TRACK_START + TRACK_WIDTH // 2 + TIE_GAP) + (below + above - 2) * TRACK_PITCH
        return 2 * kit.RULES["LU.b"] - fixed

    def unit_resistance(self, corner="typ", temp=27):
        """One unit in ohms: the body at the corner's sheet resistance and the two heads."""
        if corner not in SHEET:
            raise ValueError(f"corner: {corner!r} is not one of {', '.join(SHEET)}")
        width = nm(self.w)
        rise = temp - 27
        body = SHEET[corner] * nm(self.l) / (width + WIDTH_BIAS) * (1 + BODY_TC[0] * rise + BODY_TC[1] * rise ** 2)
        heads = 2 * HEAD_RESISTANCE * 1000 / width * (1 + HEAD_TC * rise)
        return body + heads

    def resistance(self, resistor="A", corner="typ", temp=27):
        """One resistor in ohms, from its units in series or in parallel."""
        if resistor not in self.letters:
            raise ValueError(f"resistor: {resistor!r} is not one of {', '.join(self.letters)}")
        unit = self.unit_resistance(corner, temp)
        return unit * self.units if self.connection == "series" else unit / self.units


def check_pattern(params, pattern):
    if not pattern or set(pattern) - set(params.letters):
        raise ValueError(f"pattern: {pattern!r} holds something other than the letters {params.letters}")
    counts = {letter: pattern.count(letter) for letter in params.letters}
    wrong = [f"{letter} {count}" for letter, count in counts.items() if count != params.units]
    if wrong:
        raise ValueError(f"pattern: {pattern!r} has units {', '.join(wrong)} for units = {params.units}")


@dataclass(frozen=True)
class Node:
    net: str
    end: str                # "bottom" or "top" of the units
    slots: tuple            # row positions of the units whose end it joins
    port: bool


def plan(params, pattern):
    """Nets of the unit ends, one Node per net at each end, dummies left out.

    Series units of a resistor run left to right as a serpentine that turns over the
    top, then the bottom, and so on.
    """
    nodes = []
    ends = dict(zip(params.letters, resistor_ports(params.resistors)))
    offset = params.dummies
    for letter in params.letters:
        slots = [offset + index for index, key in enumerate(pattern) if key == letter]
        first, last = ends[letter]
        if params.connection == "parallel" or len(slots) == 1:
            nodes.append(Node(first, "bottom", tuple(slots), True))
            nodes.append(Node(last, "top", tuple(slots), True))
            continue
        nodes.append(Node(first, "bottom", (slots[0],), True))
        for index in range(len(slots) - 1):
            end = "top" if index % 2 == 0 else "bottom"
            nodes.append(Node(f"{letter.lower()}_{index + 1}", end, (slots[index], slots[index + 1]), False))
        nodes.append(Node(last, "top" if len(slots) % 2 else "bottom", (slots[-1],), True))
    if params.dummy_net != BODY:
        dummies = tuple(range(params.dummies)) + tuple(
            range(params.dummies + len(pattern), 2 * params.dummies + len(pattern)))
        for end in ("bottom", "top"):
            nodes.append(Node(params.dummy_net, end, dummies, True))
    return nodes


def unit_nets(params, pattern):
    """Bottom and top net of every unit in the row, dummies included."""
    count = len(pattern) + 2 * params.dummies
    nets = [[params.dummy_net, params.dummy_net] for _ in range(count)]
    for node in plan(params, pattern):
        for slot in node.slots:
            nets[slot][0 if node.end == "bottom" else 1] = node.net
    return nets


def _span(params, node, pitch):
    """Left and right end of a node's Metal2 track."""
    width = nm(params.w)
    centres = [slot * pitch + width // 2 for slot in node.slots]
    if node.net == params.dummy_net:
        # the dummy rail reaches its bar left of the row
        centres.append(-RAIL_BAR)
    half = max(TRACK_WIDTH, width) // 2
    return min(centres) - half, max(centres) + half


def tracks(params, pattern):
    """Track level of every node, counted outward from the units at its end.

    Nodes share a level wherever their spans leave Metal2 space between them.
    """
    pitch = nm(params.w) + UNIT_SPACE
    levels = {}
    for end in ("bottom", "top"):
        nodes = sorted((node for node in plan(params, pattern) if node.end == end),
                       key=lambda node: _span(params, node, pitch))
        last_right = []
        for node in nodes:
            left, right = _span(params, node, pitch)
            for level, last in enumerate(last_right):
                if left - last >= kit.RULES["Mn.b"]:
                    last_right[level] = right
                    break
            else:
                level = len(last_right)
                last_right.append(right)
            levels[node] = level
    return levels


def level_counts(levels):
    """Track levels below and above the units."""
    counts = {"bottom": 0, "top": 0}
    for node, level in levels.items():
        counts[node.end] = max(counts[node.end], level + 1)
    return counts["bottom"], counts["top"]


def rppd_pcell(layout, w_nm, l_nm):
    """One straight SG13_dev rppd unit, its body from (0, 0) to (w, l)."""
    cell = layout.create_cell(PCELL, kit.PCELL_LIBRARY, {
        "w": f"{w_nm / 1000:g}u", "l": f"{l_nm / 1000:g}u", "b": "0", "m": "1"})
    if cell is None:
        raise kit.KitError(f"{kit.PCELL_LIBRARY} has no PCell {PCELL}")
    return cell


def draw_array(params, pattern):
    """Draw the row for an explicit pattern; resistor_array passes its own."""
    check_pattern(params, pattern)
    width, length = nm(params.w), nm(params.l)
    pitch = width + UNIT_SPACE
    count = len(pattern) + 2 * params.dummies
    layout = kit.new_layout()
    top = layout.create_cell(params.name)
    unit = rppd_pcell(layout, width, length)

    # units
    for slot in range(count):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(slot * pitch, 0))))

    # The heads' pSD and EXTBlock stop 40 nm short of their neighbours' (pSD.b, EXTB.b), so
    # one box of each covers the whole row.
    for layer in ("pSD", "EXTBlock"):
        draw.box(top, layer, -IMPLANT_OVER, -IMPLANT_END,
                 (count - 1) * pitch + width + IMPLANT_OVER, length + IMPLANT_END)

    # tracks at both ends, each net on its own Metal2 track
    levels = tracks(params, pattern)
    bottom_levels, top_levels = level_counts(levels)
    heads = {"bottom": -HEAD, "top": length + HEAD}
    direction = {"bottom": -1, "top": 1}

    def track_y(end, level):
        return heads[end] + direction[end] * (TRACK_START + level * TRACK_PITCH)

    row_left, row_right = -COLUMN_GAP - TIE_WIDTH, (count - 1) * pitch + width + COLUMN_GAP + TIE_WIDTH
    tie_bottom = track_y("bottom", bottom_levels - 1) - TRACK_WIDTH // 2 - TIE_GAP - TIE_WIDTH
    tie_top = track_y("top", top_levels - 1) + TRACK_WIDTH // 2 + TIE_GAP

    ports = []
    for node, level in levels.items():
        y = track_y(node.end, level)
        left, right = _span(params, node, pitch)
        draw.box(top, "Metal2", left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        for slot in node.slots:
            x = slot * pitch + width // 2
            draw.box(top, "Metal1", x - RISER, min(heads[node.end], y), x + RISER, max(heads[node.end], y))
            draw.via(top, "Via1", x, y)
        if node.net == params.dummy_net:
            draw.via(top, "Via1", -RAIL_BAR, y)
        if node.port and not (node.net == params.dummy_net and node.end == "top"):
            draw.label(top, "Metal2", node.net, left + TRACK_WIDTH // 2, y)
            ports.append(Port(node.net, "Metal2", db.Box(left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)))

    # dummies: straight to the tie rows, or to a rail of their own joined by a bar at the left
    dummy_slots = list(range(params.dummies)) + list(range(count - params.dummies, count))
    if params.dummy_net == BODY:
        for slot in dummy_slots:
            x = slot * pitch + width // 2
            draw.box(top, "Metal1", x - RISER, tie_bottom + TIE_WIDTH // 2, x + RISER, -HEAD)
            draw.box(top, "Metal1", x - RISER, length + HEAD, x + RISER, tie_top + TIE_WIDTH // 2)
    else:
        rail_y = [track_y(node.end, level) for node, level in levels.items() if node.net == params.dummy_net]
        draw.box(top, "Metal1", -RAIL_BAR - RISER, min(rail_y) - RISER, -RAIL_BAR + RISER, max(rail_y) + RISER)

    # tie ring: rows below and above, columns at both ends
    columns = ((row_left, row_left + TIE_WIDTH), (row_right - TIE_WIDTH, row_right))
    for column_x0, column_x1 in columns:
        mos_array.tie(top, "psub", column_x0, tie_bottom, column_x1, tie_top + TIE_WIDTH)
    for tie_y in (tie_bottom, tie_top):
        mos_array.tie(top, "psub", row_left, tie_y, row_right, tie_y + TIE_WIDTH,
                      contacts_x=(columns[0][1] + kit.RULES["Cnt.b"], columns[1][0] - kit.RULES["Cnt.b"]))
    draw.label(top, "Metal1", BODY, (row_left + row_right) // 2, tie_bottom + TIE_WIDTH // 2)
    ports.append(Port(BODY, "Metal1", db.Box(row_left, tie_bottom, row_right, tie_bottom + TIE_WIDTH)))

    return layout, top, sorted(ports, key=lambda port: params.ports.index(port.name))


def netlist(params, pattern=None):
    """One rppd per drawn unit, series units as separate instances, dummies with both ends on their rail.

    Each resistor's units come in row order, which is also their order along a series chain.
    """
    pattern = pattern or params.row()
    nets = unit_nets(params, pattern)
    values = (("w", views.microns(nm(params.w))), ("l", views.microns(nm(params.l))), ("m", "1"), ("b", "0"))
    instances = []
    for letter in params.letters:
        slots = [params.dummies + index for index, key in enumerate(pattern) if key == letter]
        for number, slot in enumerate(slots, 1):
            instances.append(views.Instance(f"R{letter}{number}", MODEL, (*nets[slot], BODY), values))
    dummy_slots = list(range(params.dummies)) + list(range(len(nets) - params.dummies, len(nets)))
    for number, slot in enumerate(dummy_slots, 1):
        instances.append(views.Instance(f"dummy{number}", MODEL, (*nets[slot], BODY), values))
    return instances


def symbol_pins(params):
    pins = []
    for first, last in resistor_ports(params.resistors):
        pins += [(first, "left"), (last, "right")]
    if params.dummy_net != BODY:
        pins.append((params.dummy_net, "top"))
    pins.append((BODY, "bottom"))
    return pins


def resistor_array(params):
    pattern = params.row()
    layout, top, ports = draw_array(params, pattern)
    instances = netlist(params, pattern)
    generator = f"{GENERATOR} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, instances, symbol_pins(params), generator)
