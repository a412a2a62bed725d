"""A closed guard ring around any cell."""

import re
from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit, views
from ..cell import Port
from . import mos_array
from .mos_array import nm

GENERATOR = "luzprim.primitives.guard_ring"

KINDS = ("psub", "nwell")
BODY = "b"
STRAP_WIDTH = 500
# mos_array.tie draws its Metal1 this far inside the strip's Activ
METAL_INSET = 50
# TGO.b: the ring's Activ stays outside the cell's ThickGateOx by this much
SPACING_MIN = 270
# contacts need their inset from both edges of the ring's Activ
WIDTH_MIN = 2 * mos_array.TIE_CONTACT_INSET + kit.RULES["Cnt.a"]
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")


@dataclass(frozen=True)
class GuardRingParams:
    name: str
    kind: str               # "psub": p+ on the substrate; "nwell": n+ in an NWell
    net: str                # the ring's port
    width: float = 0.5      # Activ width of the ring, um
    spacing: float = 1.0    # cell bounding box to the ring's inner edge, um

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind: {self.kind!r} is neither 'psub' nor 'nwell'")
        if not isinstance(self.net, str) or not NET_NAME.fullmatch(self.net):
            raise ValueError(f"net: {self.net!r} is not a lower-case net name")
        mos_array.check_length("width", self.width, WIDTH_MIN)
        mos_array.check_length("spacing", self.spacing, SPACING_MIN)


def _has_nwell(cell):
    return not db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, "NWell"))).is_empty()


def _check_net(params, cell):
    """The ring either joins the cell's body or brings a net of its own."""
    joins_body = (params.kind == "nwell") == _has_nwell(cell)
    if joins_body and params.net != BODY:
        what = "n-well ring shares the NWell" if params.kind == "nwell" else "substrate ring shares the substrate"
        raise ValueError(f"net: {params.net!r} cannot be the ring's net, because the {what} "
                         f"of {cell.name}, whose body is {BODY!r}")
    if not joins_body and params.net in cell.port_names():
        raise ValueError(f"net: {params.net!r} is a port of {cell.name}, which this ring does not touch; "
                         "name a net of its own")
    return joins_body


def ring_strips(inside, width):
    """The four strips of a ring of the given width (nm) around the box inside.

    The left and right columns run the full height, and the bottom and top rows run
    the full width across the columns' ends.
    """
    if inside.empty() or inside.width() <= 0 or inside.height() <= 0:
        raise ValueError(f"inside: {inside} is not a box the ring can go around")
    if isinstance(width, bool) or not isinstance(width, int):
        raise ValueError(f"width: {width!r} is not a whole number of nm")
    if width < WIDTH_MIN:
        raise ValueError(f"width: {width} nm is below {WIDTH_MIN} nm, which the contacts' inset needs")
    outside = inside.enlarged(width, width)
    return [db.Box(outside.left, outside.bottom, inside.left, outside.top),
            db.Box(inside.right, outside.bottom, outside.right, outside.top),
            db.Box(outside.left, outside.bottom, outside.right, inside.bottom),
            db.Box(outside.left, inside.top, outside.right, outside.top)]


def draw_strips(cell, kind, strips, well_hole=None):
    """Draw ring strips of a kind into a klayout cell, and return the Metal1 box of each strip.

    Every strip gets its Activ, a contact row and a Metal1 strap, and a psub strip its pSD.
    A strip wider than it is tall is taken for a row of ring_strips, whose contacts stop
    short of the columns it crosses. The NWell of an nwell ring covers the bounding box of
    the strips given in one call, less well_hole when given. Pass the strips of one ring
    together, because strips drawn one call at a time get a well each and leave the inside bare.
    """
    if kind not in KINDS:
        raise ValueError(f"kind: {kind!r} is neither 'psub' nor 'nwell'")
    strips = list(strips)
    if not strips:
        raise ValueError("strips: no strip to draw")
    for strip in strips:
        if strip.empty() or min(strip.width(), strip.height()) < WIDTH_MIN:
            raise ValueError(f"strips: {strip} is narrower than {WIDTH_MIN} nm")

    straps = []
    for strip in strips:
        contacts_x = None
        if strip.width() > strip.height():
            end = strip.height() + kit.RULES["Cnt.b"]
            contacts_x = (strip.left + end, strip.right - end)
        mos_array.tie(cell, kind, strip.left, strip.bottom, strip.right, strip.top, contacts_x=contacts_x)
        straps.append(strip.enlarged(-METAL_INSET, -METAL_INSET))

    if kind == "nwell":
        around = db.Box()
        for strip in strips:
            around += strip
        well = db.Region(around.enlarged(kit.RULES["NW.e"], kit.RULES["NW.e"]))
        if well_hole is not None:
            well -= db.Region(well_hole)
        cell.shapes(kit.layer(cell.layout(), "NWell")).insert(well)
    return straps


def guard_ring(cell, params):
    """A new cell holding the given cell and a closed ring around it, tied to params.net."""
    joins_body = _check_net(params, cell)
    layout = kit.new_layout()
    inner = layout.create_cell(cell.name)
    inner.copy_tree(cell.top)
    top = layout.create_cell(params.name)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    # the cell's own ports, labelled again in the top cell
    ports = []
    for port in cell.ports:
        center = port.box.center()
        draw.label(top, port.layer, port.name, center.x, center.y)
        ports.append(port)

    # ring, with its well over the whole cell where the cell has a well of its own
    width = nm(params.width)
    inside = inner.bbox().enlarged(nm(params.spacing), nm(params.spacing))
    outside = inside.enlarged(width, width)
    hole = None
    if params.kind == "nwell" and not _has_nwell(cell):
        hole = inside.enlarged(-kit.RULES["NW.e"], -kit.RULES["NW.e"])
    draw_strips(top, params.kind, ring_strips(inside, width), well_hole=hole)

    # ring port, strapped to the body where the ring shares it
    ring_y = (outside.bottom + inside.bottom) // 2
    if joins_body:
        body = next(port for port in cell.ports if port.name == BODY)
        if body.layer != "Metal1":
            raise ValueError(f"net: the body of {cell.name} is on {body.layer}, and the strap needs Metal1")
        strap_x = body.box.center().x
        strap = db.Box(strap_x - STRAP_WIDTH // 2, ring_y, strap_x + STRAP_WIDTH // 2, body.box.center().y)
        crossed = db.Region(inner.begin_shapes_rec(kit.layer(layout, "Metal1"))) & db.Region(strap)
        crossed -= db.Region(body.box)
        if not crossed.is_empty():
            raise ValueError(f"net: the strap from the ring to {BODY!r} would cross other Metal1 of {cell.name}")
        draw.box(top, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    draw.label(top, "Metal1", params.net, (outside.left + outside.right) // 2, ring_y)
    if not joins_body:
        ports.append(Port(params.net, "Metal1", db.Box(outside.left, outside.bottom, outside.right, inside.bottom)))

    names = [port.name for port in ports]
    generator = f"{GENERATOR} around {cell.name} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, cell.devices, _symbol_pins(names, params.net), generator)


def _symbol_pins(names, ring_net):
    """Gates left, drains right, sources on top, the body and the ring's net at the bottom."""
    sides = {"g": "left", "d": "right", "s": "top"}
    return [(name, "bottom" if name == ring_net else sides.get(name[0], "bottom")) for name in names]
