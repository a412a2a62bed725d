import klayout.db as db
import pytest

from luzprim import catalog, draw, kit, rings, views
from luzprim.cell import Cell
from luzprim.primitives.capacitor_array import CapacitorArrayParams, capacitor_array
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair
from luzprim.primitives.guard_ring import (SPACING_MIN, WIDTH_MIN, GuardRingParams, draw_strips, guard_ring,
                                           least_spacing, ring_strips)
from luzprim.primitives.mos_array import nm
from luzprim.primitives.resistor_array import ResistorArrayParams, resistor_array

PMOS = DiffPairParams("dp_p", "sg13_hv_pmos", w=4.0, l=0.5, units=2)
NMOS = DiffPairParams("dp_n", "sg13_hv_nmos", w=4.0, l=0.5, units=2)
RESISTORS = ResistorArrayParams("res", w=0.5, l=0.5, units=6, resistors=4, connection="series")
CAPACITORS = CapacitorArrayParams("cap", w=5.0, rows=2, columns=2)
BASE = dict(name="gr", kind="nwell", net="b")


def ring(**changes):
    return GuardRingParams(**{**BASE, **changes})


def top_boxes(cell, layer):
    return db.Region(cell.top.shapes(kit.layer(cell.layout, layer)))


# just past each limit
@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(kind="pwell"), "kind", "'psub' nor 'nwell'"),
    (dict(kind=None), "kind", "'psub' nor 'nwell'"),
    (dict(net="B"), "net", "lower-case"),
    (dict(net=""), "net", "lower-case"),
    (dict(net=3), "net", "lower-case"),
    (dict(width=0.41), "width", "0.42 um"),
    (dict(spacing=0.26), "spacing", "0.27 um"),
    (dict(width=0.505), "width", "0.01 um"),
    (dict(spacing=None), "spacing", "size in um"),
])
def test_past_a_limit_is_refused(changes, parameter, limit):
    with pytest.raises(ValueError) as error:
        ring(**changes)
    assert str(error.value).startswith(f"{parameter}:")
    assert limit in str(error.value)


# nets the ring can and cannot take
@pytest.mark.parametrize("pair, changes, limit", [
    (PMOS, dict(kind="nwell", net="vdd"), "shares the NWell"),
    (NMOS, dict(kind="psub", net="vss"), "shares the substrate"),
    (PMOS, dict(kind="psub", net="b"), "does not touch"),
    (NMOS, dict(kind="nwell", net="s"), "does not touch"),
])
def test_ring_net_must_fit_the_cell(pair, changes, limit):
    with pytest.raises(ValueError) as error:
        guard_ring(diff_pair(pair), ring(**changes))
    assert str(error.value).startswith("net:")
    assert limit in str(error.value)


@pytest.mark.parametrize("pair, changes, ports", [
    (PMOS, dict(kind="nwell", net="b"), ["da", "db", "ga", "gb", "s", "b"]),
    (NMOS, dict(kind="psub", net="b"), ["da", "db", "ga", "gb", "s", "b"]),
    (PMOS, dict(kind="psub", net="sub"), ["da", "db", "ga", "gb", "s", "b", "sub"]),
    (NMOS, dict(kind="nwell", net="vdd", width=0.42, spacing=0.27), ["da", "db", "ga", "gb", "s", "b", "vdd"]),
])
def test_ring_keeps_the_devices_and_adds_its_port(pair, changes, ports):
    inner = diff_pair(pair)
    cell = guard_ring(inner, ring(**changes))
    assert isinstance(cell, Cell)
    names, instances = views.parse_subcircuit(cell.spice)
    assert names == ports == cell.port_names()
    assert instances == views.parse_subcircuit(inner.spice)[1]
    assert views.symbol_pins(cell.symbol) == ports


def test_substrate_ring_around_a_cell_without_a_body_is_refused():
    for net in ("b", "sub"):
        with pytest.raises(ValueError) as error:
            guard_ring(capacitor_array(CAPACITORS), ring(kind="psub", net=net))
        message = str(error.value)
        assert message.startswith("kind: a 'psub' ring around cap")
        assert "no body port 'b'" in message and f"net {net!r}" in message


def test_nwell_ring_around_a_capacitor_array_brings_its_net():
    cell = guard_ring(capacitor_array(CAPACITORS), ring(kind="nwell", net="vdd"))
    assert cell.port_names() == ["top", "bot", "vdd"]


# the least spacing of each kind around each kind of cell; below 0.27 um the parameters refuse
BUILDERS = {"pmos": lambda: diff_pair(PMOS), "nmos": lambda: diff_pair(NMOS),
            "resistors": lambda: resistor_array(RESISTORS), "capacitors": lambda: capacitor_array(CAPACITORS)}
LEAST = [
    ("pmos", "nwell", "b", 0.27, "TGO.b"),
    ("pmos", "psub", "sub", 0.27, "TGO.b"),
    ("nmos", "nwell", "vdd", 0.27, "TGO.b"),
    ("nmos", "psub", "b", 0.27, "TGO.b"),
    ("resistors", "nwell", "vdd", 0.3, "NW.f"),
    ("resistors", "psub", "b", 0.49, "pSD.b"),
    ("capacitors", "nwell", "vdd", 0.27, None),
]


@pytest.mark.parametrize("inner, kind, net, least, rule", LEAST)
def test_least_spacing_builds(inner, kind, net, least, rule):
    cell = BUILDERS[inner]()
    found, clearance = least_spacing(cell, kind)
    assert (found, getattr(clearance, "rule", None)) == (nm(least), rule)
    assert isinstance(guard_ring(cell, ring(kind=kind, net=net, width=0.42, spacing=least)), Cell)


@pytest.mark.parametrize("inner, kind, net, least, rule", LEAST)
def test_one_step_below_the_least_spacing_is_refused(inner, kind, net, least, rule):
    with pytest.raises(ValueError) as error:
        guard_ring(BUILDERS[inner](), ring(kind=kind, net=net, width=0.42, spacing=round(least - 0.01, 2)))
    message = str(error.value)
    assert message.startswith("spacing:")
    assert f"{least:g} um" in message
    if nm(least) > SPACING_MIN:
        assert f"least that {rule} allows" in message


def drawn(boxes):
    """A cell of the given (layer, box) shapes inside a frame of Metal2 from (0, 0) to (20, 20) um."""
    layout = kit.new_layout()
    top = layout.create_cell("drawn")
    draw.box(top, "Metal2", 0, 0, 20000, 20000)
    for layer, box in boxes:
        top.shapes(kit.layer(layout, layer)).insert(box)
    return Cell("drawn", layout, top, [])


def inset(depth, x=9000):
    """A 1 um box whose nearest edge lies depth nm inside the frame's top edge."""
    return db.Box(x, 20000 - depth - 1000, x + 1000, 20000 - depth)


def p_tie(depth):
    return [("Activ", inset(depth)), ("pSD", inset(depth))]


def n_activ(depth):
    return [("Activ", inset(depth, x=3000))]


# the greatest need wins, whichever comes first in the table
@pytest.mark.parametrize("kind, boxes, least, rule", [
    ("psub", [("ThickGateOx", inset(0)), ("pSD", inset(0))], 490, "pSD.b"),
    ("psub", [("ThickGateOx", inset(0)), ("pSD", inset(300))], 270, "TGO.b"),
    ("nwell", p_tie(0) + n_activ(0), 550, "NW.d"),
    ("nwell", p_tie(0) + n_activ(100), 480, "NW.f"),
])
def test_least_spacing_takes_the_greatest_need(kind, boxes, least, rule):
    found, clearance = least_spacing(drawn(boxes), kind)
    assert (found, clearance.rule) == (least, rule)


@pytest.mark.parametrize("depth, least", [(0, 490), (5, 490), (11, 480), (181, 310), (300, 270)])
def test_least_spacing_rounds_up_to_the_grid(depth, least):
    assert least_spacing(drawn([("pSD", inset(depth))]), "psub")[0] == least


@pytest.mark.parametrize("box", [db.Box(2, 9000, 1002, 10000), db.Box(18998, 9000, 19998, 10000),
                                 db.Box(9000, 2, 10000, 1002), db.Box(9000, 18998, 10000, 19998)])
def test_least_spacing_sees_every_side(box):
    assert least_spacing(drawn([("pSD", box)]), "psub")[0] == 490


def empty_cell():
    layout = kit.new_layout()
    return Cell("drawn", layout, layout.create_cell("drawn"), [])


@pytest.mark.parametrize("make, kind, limit", [
    (empty_cell, "psub", "cell: drawn is empty"),
    (lambda: drawn([]), "pwell", "kind:"),
])
def test_least_spacing_refuses_bad_input(make, kind, limit):
    with pytest.raises(ValueError, match=limit):
        least_spacing(make(), kind)


def test_no_ring_around_an_empty_cell():
    with pytest.raises(ValueError, match="cell: drawn is empty"):
        guard_ring(empty_cell(), ring(kind="nwell", net="vdd"))


def labels(cell):
    found = []
    for layer in ("Metal1.text", "Metal3.text"):
        for shape in cell.top.shapes(kit.layer(cell.layout, layer)).each():
            found.append(shape.text_string)
    return found


def test_every_port_is_labelled_in_the_top_cell():
    cell = guard_ring(diff_pair(PMOS), ring(kind="psub", net="sub"))
    assert sorted(set(labels(cell))) == sorted(cell.port_names())


@pytest.mark.parametrize("pair, kind, net", [(PMOS, "nwell", "b"), (NMOS, "psub", "b"), (PMOS, "psub", "sub")])
def test_ring_closes_around_the_cell(pair, kind, net):
    inner = diff_pair(pair)
    params = ring(kind=kind, net=net, width=0.6, spacing=1.5)
    cell = guard_ring(inner, params)
    activ = top_boxes(cell, "Activ").merged()
    assert activ.count() == 1
    loop = next(iter(activ.each()))
    assert loop.holes() == 1
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    assert hole == inner.top.bbox().enlarged(1500, 1500)
    assert loop.bbox() == hole.enlarged(600, 600)
    implant = top_boxes(cell, "pSD")
    assert implant.is_empty() == (kind == "nwell")


def test_nwell_ring_covers_a_pmos_cell_and_only_rings_an_nmos_cell():
    covered = guard_ring(diff_pair(PMOS), ring(kind="nwell", net="b"))
    ringed = guard_ring(diff_pair(NMOS), ring(kind="nwell", net="vdd"))
    assert next(iter(top_boxes(covered, "NWell").each())).holes() == 0
    assert next(iter(top_boxes(ringed, "NWell").each())).holes() == 1


def test_body_strap_reaches_the_body():
    inner = diff_pair(NMOS)
    cell = guard_ring(inner, ring(kind="psub", net="b"))
    body = next(port for port in inner.ports if port.name == "b")
    metal = top_boxes(cell, "Metal1").merged()
    reaching = [polygon for polygon in metal.each() if polygon.bbox().top >= body.box.center().y]
    assert len(reaching) == 1
    assert reaching[0].bbox().left < body.box.center().x < reaching[0].bbox().right


@pytest.mark.parametrize("inner, params", catalog.RINGS, ids=lambda value: getattr(value, "name", value))
def test_catalog_rings_build(inner, params):
    cell = catalog.builders()[params.name]()
    assert cell.name == params.name
    assert cell.layout.top_cells()[0].name == params.name


@pytest.mark.parametrize("name", ["gr_res_match8_nwell", "gr_res_match8_psub"])
def test_catalog_keeps_rings_at_the_least_spacing(name):
    inner, params = next((inner, params) for inner, params in catalog.RINGS if params.name == name)
    least, clearance = least_spacing(catalog.builders()[inner](), params.kind)
    assert nm(params.spacing) == least
    assert clearance.rule == {"nwell": "NW.f", "psub": "pSD.b"}[params.kind]


# strips drawn into a cell of the caller

INSIDE = db.Box(0, 0, 20000, 10000)


@pytest.mark.parametrize("inside, width, limit", [
    (INSIDE, WIDTH_MIN - 5, "width: 415 nm is below 420 nm"),
    (INSIDE, 500.0, "not a whole number"),
    (INSIDE, True, "not a whole number"),
    (db.Box(), 500, "inside:"),
    (db.Box(0, 0, 0, 10000), 500, "inside:"),
])
def test_ring_strips_refuse_past_a_limit(inside, width, limit):
    with pytest.raises(ValueError, match=limit):
        ring_strips(inside, width)


def test_ring_strips_frame_the_box():
    strips = ring_strips(INSIDE, WIDTH_MIN)
    assert len(strips) == 4
    ring = db.Region(strips).merged()
    assert ring.count() == 1
    loop = next(iter(ring.each()))
    assert loop.holes() == 1
    assert db.Polygon(list(loop.each_point_hole(0))).bbox() == INSIDE
    assert loop.bbox() == INSIDE.enlarged(WIDTH_MIN, WIDTH_MIN)


def new_top():
    layout = kit.new_layout()
    return layout, layout.create_cell("blk")


@pytest.mark.parametrize("kind, strips, limit", [
    ("pwell", ring_strips(INSIDE, 500), "kind:"),
    ("psub", [], "no strip"),
    ("psub", [db.Box(0, 0, 5000, WIDTH_MIN - 5)], "narrower than 420 nm"),
])
def test_draw_strips_refuses_bad_input(kind, strips, limit):
    layout, top = new_top()
    with pytest.raises(ValueError, match=limit):
        draw_strips(top, kind, strips)


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_draw_strips_returns_each_strap(kind):
    layout, top = new_top()
    strips = ring_strips(INSIDE, 500)
    straps = draw_strips(top, kind, strips)
    assert straps == [strip.enlarged(-50, -50) for strip in strips]
    metal = db.Region(top.shapes(kit.layer(layout, "Metal1")))
    assert (metal ^ db.Region(straps)).is_empty()
    assert db.Region(top.shapes(kit.layer(layout, "pSD"))).is_empty() == (kind == "nwell")


@pytest.mark.parametrize("hole, holes", [(None, 0), (INSIDE.enlarged(-240, -240), 1)])
def test_nwell_covers_the_ring_and_its_inside(hole, holes):
    layout, top = new_top()
    strips = ring_strips(INSIDE, 500)
    draw_strips(top, "nwell", strips[1:], well_hole=hole)
    [well] = db.Region(top.shapes(kit.layer(layout, "NWell"))).merged().each()
    assert well.bbox() == INSIDE.enlarged(500 + 240, 500 + 240)
    assert well.holes() == holes


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_contacts_of_the_strips_never_meet_in_a_corner(kind):
    layout, top = new_top()
    draw_strips(top, kind, ring_strips(INSIDE, 500))
    contacts = db.Region(top.shapes(kit.layer(layout, "Cont")))
    assert contacts.merged().count() == contacts.count()
    assert contacts.space_check(kit.RULES["Cnt.b"]).is_empty()


def ringed_pair(folder, pair, kind, net, left_out=None):
    """A pair placed in a block cell with a ring of strips around it, one strip left out when asked."""
    inner = diff_pair(pair)
    layout, top = new_top()
    placed = layout.create_cell(inner.name)
    placed.copy_tree(inner.top)
    top.insert(db.CellInstArray(placed.cell_index(), db.Trans()))
    strips = ring_strips(placed.bbox().enlarged(1000, 1000), 500)
    kept = [strip for index, strip in enumerate(strips) if index != left_out]
    straps = draw_strips(top, kind, kept)
    center = straps[0].center()
    draw.label(top, "Metal1", net, center.x, center.y)
    layout.write(str(folder / "blk.gds"))
    return rings.Ring("blk", inner.name, kind, net)


@pytest.mark.parametrize("pair, kind, net", [(PMOS, "nwell", "vdd"), (NMOS, "psub", "vss")])
def test_strips_drawn_in_a_block_make_a_closed_tied_ring(tmp_path, pair, kind, net):
    verdict = rings.judge(ringed_pair(tmp_path, pair, kind, net), tmp_path)
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("left_out", range(4))
def test_leaving_out_a_strip_opens_the_ring(tmp_path, left_out):
    verdict = rings.judge(ringed_pair(tmp_path, NMOS, "psub", "vss", left_out), tmp_path)
    assert not verdict.passed
    assert " is open: " in verdict.text


@pytest.mark.parametrize("pair, kind, net", [(PMOS, "nwell", "b"), (NMOS, "psub", "b"), (PMOS, "psub", "sub")])
def test_guard_ring_draws_exactly_its_strips(pair, kind, net):
    inner = diff_pair(pair)
    cell = guard_ring(inner, ring(kind=kind, net=net, width=0.6, spacing=1.5))
    strips = ring_strips(inner.top.bbox().enlarged(1500, 1500), 600)
    assert (top_boxes(cell, "Activ") ^ db.Region(strips)).is_empty()
