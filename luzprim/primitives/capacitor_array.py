"""Arrays of MIM capacitor units with an optional dummy ring."""

import re
from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit, views
from ..cell import Port
from .mos_array import check_count, check_length, nm

GENERATOR = "luzprim.primitives.capacitor_array"

MODEL = "cap_cmim"
PCELL = "cmim"
PORTS = ("top", "bot")

# cap_cmim at the typical corner: cap_carea of cap_typ in cornerCAP.lib and CJSW of
# cmim_core in capacitors_mod.lib, per um^2 and per um since the model takes w and l in um
AREA_CAPACITANCE = 1.5e-15
PERIMETER_CAPACITANCE = 40e-18

# The PCell's TopMetal1 plate reaches past the MIM by up to TV1.d less MIM.d, where its
# Vmim rows fill the unit exactly.
PLATE_OVERHANG = kit.RULES["TV1.d"] - kit.RULES["MIM.d"]

RING_WIDTH = kit.RULES["TM1.a"]
TAB_WIDTH = kit.RULES["TM1.a"]
LABEL_INSET = 300

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class CapacitorArrayParams:
    name: str
    w: float                # unit width, um
    l: float = None         # unit length, um; the width when left out
    rows: int = 1           # active units in each column
    columns: int = 1        # active units in each row
    dummies: bool = True    # a ring of dummy units, both plates on bot

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise ValueError(f"name: {self.name!r} is not a SPICE subcircuit name")
        if self.l is None:
            object.__setattr__(self, "l", self.w)
        # Sizes on 10 nm keep the PCell's Vmim rows centred on the unit.
        minimum = kit.RULES["MIM.a"]
        check_length("w", self.w, minimum)
        check_length("l", self.l, minimum)
        area = nm(self.w) * nm(self.l)
        if area < kit.RULES["MIM.f"]:
            raise ValueError(f"w: a {self.w} by {self.l} um unit covers {area / 1e6:g} um^2, below the "
                             f"least MIM area of {kit.RULES['MIM.f'] / 1e6:g} um^2 (MIM.f)")
        if area > kit.RULES["MIM.g"]:
            raise ValueError(f"w: a {self.w} by {self.l} um unit covers {area / 1e6:g} um^2, above the "
                             f"largest MIM area of {kit.RULES['MIM.g'] / 1e6:g} um^2 (MIM.g)")
        check_count("rows", self.rows, 1)
        check_count("columns", self.columns, 1)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} is not True or False")

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def ring(self):
        return 1 if self.dummies else 0

    def grid(self):
        """Rows and columns of drawn units, the dummy ring included."""
        return self.rows + 2 * self.ring, self.columns + 2 * self.ring

    def dummy_units(self):
        total_rows, total_columns = self.grid()
        return total_rows * total_columns - self.units

    def reach(self):
        """How far the TopMetal1 over a unit may reach past its MIM, across and along, in nm."""
        return tuple(max(PLATE_OVERHANG, (kit.RULES["TM1.a"] - nm(size)) // 2) for size in (self.w, self.l))

    def gap(self):
        """MIM to MIM space across and along, in nm.

        Without dummies one TopMetal1 sheet covers every gap, so the MIM space rule alone
        sets it. With dummies the active sheet and the dummy plates face each other
        across the gap and need the TopMetal1 space.
        """
        if not self.dummies:
            return kit.RULES["MIM.b"], kit.RULES["MIM.b"]
        return tuple(max(kit.RULES["MIM.b"], kit.RULES["TM1.b"] + 2 * reach) for reach in self.reach())

    def pitch(self):
        """Unit pitch across and along, in nm."""
        gap_x, gap_y = self.gap()
        return nm(self.w) + gap_x, nm(self.l) + gap_y

    def unit_capacitance(self):
        """One unit in farads as the kit's model computes it at 27 C."""
        return AREA_CAPACITANCE * self.w * self.l + PERIMETER_CAPACITANCE * 2 * (self.w + self.l)

    def capacitance(self):
        """top to bot in farads: the active units only, without wiring or the 55 mOhm series resistance."""
        return self.units * self.unit_capacitance()

    def is_active(self, row, column):
        ring = self.ring
        return ring <= row < ring + self.rows and ring <= column < ring + self.columns


def unit_pcell(layout, params):
    cell = layout.create_cell(PCELL, kit.PCELL_LIBRARY, {
        "w": views.microns(nm(params.w)), "l": views.microns(nm(params.l))})
    if cell is None:
        raise kit.KitError(f"{kit.PCELL_LIBRARY} has no PCell {PCELL}")
    return cell


def _cover(plate):
    """The PCell's TopMetal1 plate, grown to the least TopMetal1 width about its centre."""
    least = kit.RULES["TM1.a"]
    grow_x = max(0, least - plate.width()) // 2
    grow_y = max(0, least - plate.height()) // 2
    return plate.enlarged(grow_x, grow_y)


def draw_array(params):
    layout = kit.new_layout()
    top = layout.create_cell(params.name)
    unit = unit_pcell(layout, params)
    plate = db.Region(unit.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox()
    bottom_plate = db.Region(unit.begin_shapes_rec(kit.layer(layout, "Metal5"))).bbox()
    cover = _cover(plate)

    # units
    total_rows, total_columns = params.grid()
    pitch_x, pitch_y = params.pitch()
    active_covers = db.Box()
    dummies = []
    for row in range(total_rows):
        for column in range(total_columns):
            origin = db.Vector(column * pitch_x, row * pitch_y)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(origin)))
            if params.is_active(row, column):
                active_covers += cover.moved(origin)
            else:
                dummies.append((row, column, origin))

    # top plates under one TopMetal1 sheet, which also fills every notch between plates
    draw.box(top, "TopMetal1", active_covers.left, active_covers.bottom, active_covers.right, active_covers.top)
    first = cover.moved(db.Vector(params.ring * pitch_x, params.ring * pitch_y)).center()
    draw.label(top, "TopMetal1", "top", first.x, first.y)
    ports = [Port("top", "TopMetal1", active_covers)]

    # bottom plates on one Metal5 sheet
    last = db.Vector((total_columns - 1) * pitch_x, (total_rows - 1) * pitch_y)
    sheet = bottom_plate + bottom_plate.moved(last)
    if params.dummies:
        sheet += _dummy_ring(top, params, cover, dummies, last)
    draw.box(top, "Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
    draw.label(top, "Metal5", "bot", sheet.left + LABEL_INSET, sheet.bottom + LABEL_INSET)
    ports.append(Port("bot", "Metal5", sheet))
    return layout, top, ports


def _dummy_ring(top, params, cover, dummies, last):
    """Tie each dummy's top plate out to a TopMetal1 ring over TopVia1 rows on the bottom plate."""
    mim = db.Box(0, 0, nm(params.w), nm(params.l))
    reach_x, reach_y = params.reach()
    inner = (mim + mim.moved(last)).enlarged(kit.RULES["TM1.b"] + reach_x, kit.RULES["TM1.b"] + reach_y)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = (
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    )
    inset = (RING_WIDTH - kit.RULES["TV1.a"]) // 2
    for side in sides:
        draw.box(top, "TopMetal1", side.left, side.bottom, side.right, side.top)

    # vias along the full bottom and top sides, and between them on the left and right
    for index, side in enumerate(sides):
        end = inset if index < 2 else kit.RULES["TV1.b"]
        draw.cut_row(top, "TopVia1", side.left + inset, side.bottom + end, side.right - inset, side.top - end,
                     kit.RULES["TV1.a"], kit.RULES["TV1.b"])

    total_rows, total_columns = params.grid()
    half = TAB_WIDTH // 2
    for row, column, origin in dummies:
        plate = cover.moved(origin)
        centre = plate.center()
        draw.box(top, "TopMetal1", plate.left, plate.bottom, plate.right, plate.top)
        if column == 0:
            draw.box(top, "TopMetal1", inner.left, centre.y - half, plate.right, centre.y + half)
        if column == total_columns - 1:
            draw.box(top, "TopMetal1", plate.left, centre.y - half, inner.right, centre.y + half)
        if row == 0:
            draw.box(top, "TopMetal1", centre.x - half, inner.bottom, centre.x + half, plate.top)
        if row == total_rows - 1:
            draw.box(top, "TopMetal1", centre.x - half, plate.bottom, centre.x + half, inner.top)
    return outer


def netlist(params):
    """One cap_cmim per drawn unit, top plate first, the dummies with both plates on bot."""
    size = (("w", views.microns(nm(params.w))), ("l", views.microns(nm(params.l))), ("m", "1"))
    instances = []
    count = {"C": 0, "D": 0}
    total_rows, total_columns = params.grid()
    for row in range(total_rows):
        for column in range(total_columns):
            prefix, nets = ("C", ("top", "bot")) if params.is_active(row, column) else ("D", ("bot", "bot"))
            count[prefix] += 1
            instances.append(views.Instance(f"{prefix}{count[prefix]}", MODEL, nets, size))
    return instances


def symbol_pins():
    return [("top", "top"), ("bot", "bottom")]


def capacitor_array(params):
    layout, top, ports = draw_array(params)
    instances = netlist(params)
    generator = f"{GENERATOR} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, instances, symbol_pins(), generator)
