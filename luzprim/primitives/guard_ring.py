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
# Every MOS cell has ThickGateOx up to its edge, so no ring comes closer than TGO.b. The
# cell inside can ask for more (least_spacing), which only the build can tell.
SPACING_MIN = kit.RULES["TGO.b"]
# contacts need their inset from both edges of the ring's Activ
WIDTH_MIN = 2 * mos_array.TIE_CONTACT_INSET + kit.RULES["Cnt.a"]
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")
# parameters in um are taken on this grid (mos_array.check_length)
GRID = 10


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
    shared = "NWell" if params.kind == "nwell" else "substrate"
    if joins_body and BODY not in cell.port_names():
        other = "psub" if params.kind == "nwell" else "nwell"
        raise ValueError(f"kind: a {params.kind!r} ring around {cell.name} shares its {shared}, but {cell.name} "
                         f"has no body port {BODY!r} to tie the ring's net {params.net!r} to; "
                         f"a {other!r} ring brings a net of its own")
    if joins_body and params.net != BODY:
        what = "n-well ring" if params.kind == "nwell" else "substrate ring"
        raise ValueError(f"net: {params.net!r} cannot be the ring's net, because the {what} shares the {shared} "
                         f"of {cell.name}, whose body is {BODY!r}")
    if not joins_body and params.net in cell.port_names():
        raise ValueError(f"net: {params.net!r} is a port of {cell.name}, which this ring does not touch; "
                         "name a net of its own")
    return joins_body


@dataclass(frozen=True)
class Clearance:
    rule: str       # kit.RULES name
    ring: str       # layer of the ring, a key of ring_reach
    inner: str      # shapes of the cell, a key of inner_shapes


CLEARANCES = (
    Clearance("Act.b", "Activ", "Activ"),
    Clearance("TGO.b", "Activ", "ThickGateOx"),
    Clearance("Gat.d", "Activ", "GatPoly"),
    Clearance("Sal.d", "Activ", "SalBlock"),
    # The ring's Metal1 is at least 0.32 um wide, so the wide-line space applies.
    Clearance("M1.e", "Metal1", "Metal1"),
    Clearance("NW.f", "p+ Activ", "NWell"),
    Clearance("pSD.b", "pSD", "pSD"),
    Clearance("EXTB.c", "pSD", "EXTBlock"),
    Clearance("pSD.d", "pSD", "n+ Activ on the substrate"),
    Clearance("pSD.d1", "pSD", "n+ Activ in NWell"),
    Clearance("pSD.j", "pSD", "NMOS gate"),
    Clearance("pSD.j1", "pSD", "NMOS gate in ThickGateOx"),
    Clearance("pSD.d1", "n+ Activ", "pSD"),
    Clearance("NW.f", "NWell", "p+ substrate tie"),
    Clearance("NW.f1", "NWell", "p+ substrate tie in ThickGateOx"),
    Clearance("NW.d", "NWell", "n+ Activ on the substrate"),
    Clearance("NW.d1", "NWell", "n+ Activ on the substrate in ThickGateOx"),
)


def ring_reach(kind, own_well):
    """How far each layer of the ring reaches in from the inner edge of its Activ, in nm.

    Metal1 stops short of the edge. The ring's NWell only counts where it has a hole,
    because a ring whose well covers the cell leaves no edge inside.
    """
    reach = {"Activ": 0, "Metal1": -METAL_INSET}
    if kind == "psub":
        reach.update({"p+ Activ": 0, "pSD": kit.RULES["pSD.c"]})
    else:
        reach["n+ Activ"] = 0
        if own_well:
            reach["NWell"] = kit.RULES["NW.e"]
    return reach


def inner_shapes(cell):
    """The cell's shapes that the ring's rules bind, flattened, by name."""
    def region(name):
        return db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, name))).merged()

    activ, psd, nwell, oxide, poly = (region(name) for name in ("Activ", "pSD", "NWell", "ThickGateOx", "GatPoly"))
    substrate_p = (activ & psd) - nwell
    substrate_n = (activ - psd) - nwell
    nmos_gate = (poly & activ) - psd - nwell
    return {
        "Activ": activ, "ThickGateOx": oxide, "GatPoly": poly, "SalBlock": region("SalBlock"),
        "Metal1": region("Metal1"), "NWell": nwell, "pSD": psd, "EXTBlock": region("EXTBlock"),
        "n+ Activ on the substrate": substrate_n,
        "n+ Activ on the substrate in ThickGateOx": substrate_n & oxide,
        "n+ Activ in NWell": (activ - psd) & nwell,
        "p+ substrate tie": substrate_p,
        "p+ substrate tie in ThickGateOx": substrate_p & oxide,
        "NMOS gate": nmos_gate,
        "NMOS gate in ThickGateOx": nmos_gate & oxide,
    }


def least_spacing(cell, kind):
    """The least spacing in nm of a ring of the kind around the cell, and the clearance that sets it.

    Each clearance asks for its rule's space between a layer of the ring and shapes of the
    cell. A shape's distance to the ring is its least distance to an edge of the bounding box
    plus the spacing, less the ring layer's reach. The clearance is None where SPACING_MIN
    alone binds.
    """
    if kind not in KINDS:
        raise ValueError(f"kind: {kind!r} is neither 'psub' nor 'nwell'")
    box = cell.top.bbox()
    if box.empty():
        raise ValueError(f"cell: {cell.name} is empty, so a ring has nothing to go around")
    reach = ring_reach(kind, own_well=kind == "nwell" and not _has_nwell(cell))
    shapes = inner_shapes(cell)

    least, binding = SPACING_MIN, None
    for clearance in CLEARANCES:
        if clearance.ring not in reach or shapes[clearance.inner].is_empty():
            continue
        extent = shapes[clearance.inner].bbox()
        depth = min(extent.left - box.left, box.right - extent.right, extent.bottom - box.bottom, box.top - extent.top)
        needed = kit.RULES[clearance.rule] + reach[clearance.ring] - depth
        needed = -(-needed // GRID) * GRID
        if needed >= least:
            least, binding = needed, clearance
    return least, binding


def _check_spacing(params, cell):
    least, binding = least_spacing(cell, params.kind)
    if nm(params.spacing) < least:
        raise ValueError(
            f"spacing: {params.spacing} um around {cell.name} is below {least / 1000:g} um, the least that "
            f"{binding.rule} allows ({binding.ring} of the ring to {binding.inner} of the cell, "
            f"{kit.RULES[binding.rule] / 1000:g} um)")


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
    _check_spacing(params, cell)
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
