"""Broken rings from the reviews, drawn on the built ring cell gr_dp_nmos_load, the LNA and the PTAT core."""

from pathlib import Path

import klayout.db as db

from blocks.lna import lna
from blocks.ptat import layout as ptat_layout
from blocks.ptat import ptat
from luzprim import catalog, kit
from luzprim.primitives import guard_ring
from luzprim.primitives.resistor_array import rppd_pcell
from ring_cases import entry

ROOT = Path(__file__).resolve().parents[2]
RING_CELL = "gr_dp_nmos_load"
PROTECTS = "dp_nmos_load"


def _write(layout, folder, top):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(Path(folder) / f"{top.name}.gds"), options)


def _open(source, name):
    layout = kit.new_layout()
    layout.read(str(source))
    return layout, layout.cell(name)


def _layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


# the ring cell

def clean_ring(folder):
    """gr_dp_nmos_load as the catalog builds it."""
    built = catalog.builders()[RING_CELL]()
    _write(built.layout, folder, built.top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


def _strips(top):
    """The ring's left, right, bottom and top strips, from the catalog's ring parameters."""
    params = next(params for inner, params in catalog.RINGS if params.name == RING_CELL)
    [instance] = [instance for instance in top.each_inst() if instance.cell.name == PROTECTS]
    spacing = round(params.spacing * 1000)
    return guard_ring.ring_strips(instance.bbox().enlarged(spacing, spacing), round(params.width * 1000))


def _ring_contacts(layout, top):
    """The ring's contacts, which are all the Cont shapes of the top cell."""
    return top.shapes(_layer(layout, "Cont"))


def left_side_bare(source, folder):
    """Every contact of the ring's left side removed."""
    layout, top = _open(source, RING_CELL)
    left = _strips(top)[0]
    contacts = _ring_contacts(layout, top)
    for shape in [shape for shape in contacts.each() if left.contains(shape.bbox().center())]:
        contacts.erase(shape)
    _write(layout, folder, top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


def one_contact(source, folder):
    """One contact of the ring left, the one nearest the middle of its bottom side."""
    layout, top = _open(source, RING_CELL)
    middle = _strips(top)[2].center()
    contacts = _ring_contacts(layout, top)
    shapes = sorted(contacts.each(), key=lambda shape: shape.bbox().center().distance(middle))
    for shape in shapes[1:]:
        contacts.erase(shape)
    _write(layout, folder, top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


def ring_contact_count(source):
    layout, top = _open(source, RING_CELL)
    return _ring_contacts(layout, top).size()


def butted_nmos(source, folder):
    """A flat HV NMOS in the ring's hole, its source Activ butted to the inner edge of the left side."""
    layout, top = _open(source, RING_CELL)
    left = _strips(top)[0]
    edge, middle = left.right, left.center().y
    activ = db.Box(edge, middle - 1000, edge + 800, middle + 1000)
    top.shapes(_layer(layout, "Activ")).insert(activ)
    top.shapes(_layer(layout, "GatPoly")).insert(db.Box(edge + 300, middle - 1180, edge + 450, middle + 1180))
    top.shapes(_layer(layout, "ThickGateOx")).insert(activ.enlarged(270, 270))
    _write(layout, folder, top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


def rppd_inside(source, folder):
    """An rppd of the kit placed in the ring's hole, between the left side and the instance."""
    layout, top = _open(source, RING_CELL)
    left = _strips(top)[0]
    resistor = rppd_pcell(layout, 500, 2000)
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(left.right + 250, left.center().y - 1000)))
    _write(layout, folder, top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


def gate_across(source, folder):
    """A GatPoly bar across the whole width of the ring's left side."""
    layout, top = _open(source, RING_CELL)
    left = _strips(top)[0]
    middle = left.center().y
    top.shapes(_layer(layout, "GatPoly")).insert(db.Box(left.left - 180, middle - 250, left.right + 180, middle + 250))
    _write(layout, folder, top)
    return [entry(RING_CELL, PROTECTS, "psub", "b")]


# the LNA

def clean_lna(folder):
    """The LNA as blocks/lna/lna.py draws it, with the entries of blocks/lna/rings.toml."""
    layout, top, _ports = lna.layout(lna.cells())
    _write(layout, folder, top)
    return [entry("lna", "dp_pmos_input", "nwell", "vdd"), entry("lna", "dp_nmos_load", "psub", "vss")]


def lna_ring_cut_from_vdd(source, folder):
    """The Via1 from the input pair's ring to vdd removed, and a Metal1 text vdd placed on the ring.

    Returns the entries and the number of Via1 shapes removed.
    """
    layout, top = _open(source, "lna")
    [instance] = [instance for instance in top.each_inst() if instance.cell.name == "dp_pmos_input"]
    inside = instance.bbox().enlarged(lna.RING_SPACE, lna.RING_SPACE)
    right = guard_ring.ring_strips(inside, lna.RING_WIDTH)[1]
    vias = top.shapes(_layer(layout, "Via1"))
    removed = [shape for shape in vias.each() if right.contains(shape.bbox().center())]
    for shape in removed:
        vias.erase(shape)
    top.shapes(_layer(layout, "Metal1.text")).insert(db.Text("vdd", db.Trans(right.center().x, right.top - 2000)))
    _write(layout, folder, top)
    return [entry("lna", "dp_pmos_input", "nwell", "vdd")], len(removed)


# the PTAT core

def clean_ptat(folder):
    """The PTAT core as blocks/ptat/layout.py draws it, with the entry of blocks/ptat/rings.toml."""
    drawn, top, _ports = ptat_layout.layout(ptat.cells())
    _write(drawn, folder, top)
    return [entry("ptat", "ptat_core", "psub", "vss")]


def _pin(layout, top, net):
    """The top cell's Metal5 label of a net."""
    [shape] = [shape for shape in top.shapes(_layer(layout, "Metal5.text")).each() if shape.text.string == net]
    return shape


def ptat_ring_to_vdd(source, folder, missing=None):
    """A Metal1 to Metal5 stack from the ring's top strap up to the vdd pin, less the cut named by missing.

    The vdd pin sits over the ring's top strap, so the stack needs no wire. The ring's
    tie to vss is kept.
    """
    layout, top = _open(source, "ptat")
    centre = _pin(layout, top, "vdd").text.trans.disp
    for name, half in (("Via1", 95), ("Metal2", 200), ("Via2", 95), ("Metal3", 200), ("Via3", 95),
                       ("Metal4", 200), ("Via4", 95)):
        if name != missing:
            top.shapes(_layer(layout, name)).insert(db.Box(centre.x - half, centre.y - half,
                                                           centre.x + half, centre.y + half))
    _write(layout, folder, top)
    return [entry("ptat", "ptat_core", "psub", "vss")]


def ptat_vss_pin_renamed(source, folder):
    """The top cell's Metal5 label vss renamed vdd, the wiring unchanged."""
    layout, top = _open(source, "ptat")
    pin = _pin(layout, top, "vss")
    text = pin.text
    text.string = "vdd"
    pin.text = text
    _write(layout, folder, top)
    return [entry("ptat", "ptat_core", "psub", "vss")]


def top_labels(source, name, metal):
    """The texts of the top cell's labels on one metal, sorted."""
    layout, top = _open(source, name)
    return sorted(shape.text.string for shape in top.shapes(_layer(layout, f"{metal}.text")).each())
