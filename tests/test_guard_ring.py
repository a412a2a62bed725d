import klayout.db as db
import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair
from luzprim.primitives.guard_ring import GuardRingParams, guard_ring

PMOS = DiffPairParams("dp_p", "sg13_hv_pmos", w=4.0, l=0.5, units=2)
NMOS = DiffPairParams("dp_n", "sg13_hv_nmos", w=4.0, l=0.5, units=2)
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
