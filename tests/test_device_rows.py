import klayout.db as db
import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.primitives import device_rows as rows_module
from luzprim.primitives import mos_array
from luzprim.primitives.device_rows import device_rows, split, track_order
from luzprim.primitives.mos_array import DUMMY, Finger, Row

# a start-up branch and a cascode bias, both types, with nets that cross between them
STACK = (
    ("mp_start", "sg13_hv_pmos", "kick", "bias", "vdd", "vdd", 2.0, 4.0),
    ("mp_mirror", "sg13_hv_pmos", "pc", "pc", "vdd", "vdd", 12.0, 1.0),
    ("mp_copy", "sg13_hv_pmos", "ncas", "pc", "vdd", "vdd", 4.0, 1.0),
    ("mn_sense", "sg13_hv_nmos", "pc", "kick", "vss", "vss", 3.0, 2.0),
    ("mn_diode", "sg13_hv_nmos", "ncas", "ncas", "vss", "vss", 3.0, 2.0),
    ("mn_stop", "sg13_hv_nmos", "kick", "ncas", "vss", "vss", 1.0, 1.0),
)
P_PORTS = ("vdd", "bias", "kick", "pc", "ncas", "b")
N_PORTS = ("vss", "kick", "pc", "ncas", "b")


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def changed(name, **changes):
    fields = ("name", "model", "drain", "gate", "source", "body", "w", "l")
    stack = []
    for entry in STACK:
        if entry[0] == name:
            entry = tuple(changes.get(field, value) for field, value in zip(fields, entry))
        stack.append(entry)
    return tuple(stack)


@pytest.mark.parametrize("model, ports", [("sg13_hv_pmos", P_PORTS), ("sg13_hv_nmos", N_PORTS)])
def test_every_device_of_the_model_is_drawn_with_its_size_and_nets(model, ports):
    cell = device_rows("rows", model, ports, STACK)
    assert isinstance(cell, Cell)
    found, instances = views.parse_subcircuit(cell.spice)
    assert found == list(ports)
    assert views.symbol_pins(cell.symbol) == list(ports)
    assert cell.spice.startswith("* rows: written by luzprim.primitives.device_rows; do not edit\n")
    units = {}
    for instance in instances:
        units.setdefault(instance.name.rsplit("_", 1)[0], []).append(instance)
    for name, device_model, drain, gate, source, _body, w, l in STACK:
        if device_model != model:
            assert name not in units
            continue
        drawn = units.pop(name)
        assert sum(microns(dict(unit.params)["w"]) for unit in drawn) == pytest.approx(w)
        assert max(microns(dict(unit.params)["w"]) for unit in drawn) <= rows_module.WIDEST_UNIT
        for unit in drawn:
            assert unit.model == model
            assert microns(dict(unit.params)["l"]) == pytest.approx(l)
            assert dict(unit.params)["ng"] == "1"
            assert unit.nets == (drain, gate, source, "b")
    assert list(units) == ["dummy"]
    assert all(set(unit.nets) == {"b"} for unit in units["dummy"])

    labels = set()
    for layer in ("Metal1.text", "Metal3.text"):
        for shape in cell.top.shapes(kit.layer(cell.layout, layer)).each():
            labels.add(shape.text.string)
    assert labels == set(ports)


def test_one_row_per_length_the_longest_at_the_bottom():
    chosen, _supply = rows_module.devices(STACK, "sg13_hv_pmos", P_PORTS)
    _fingers, rows, names = rows_module.plan("rows", "sg13_hv_pmos", chosen)
    assert [row.length for row in rows] == [4000, 1000]
    # the wider units first, so units of one width share diffusion
    assert [names[key] for key in rows[1].pattern] == ["mp_mirror"] * 3 + ["mp_copy"]


def test_a_wider_unit_limit_draws_fewer_units():
    cell = device_rows("rows", "sg13_hv_pmos", P_PORTS, STACK, widest_unit=12.0, generator="a test")
    _ports, instances = views.parse_subcircuit(cell.spice)
    assert [instance.name for instance in instances if instance.name.startswith("mp_mirror")] == ["mp_mirror_1"]
    assert cell.spice.startswith("* rows: written by a test; do not edit\n")


@pytest.mark.parametrize("w, widest, expected", [
    (5.0, 5.0, (1, 5000)),
    (5.01, 5.0, None),
    (5.02, 5.0, (2, 2510)),
    (20.0, 5.0, (4, 5000)),
    (20.01, 5.0, None),
    (0.3, 5.0, (1, 300)),
])
def test_split_into_equal_units(w, widest, expected):
    if expected is None:
        with pytest.raises(ValueError, match=f"^mx: w = {w:g} um does not split into"):
            split("mx", w, 1.0, "sg13_hv_nmos", widest)
    else:
        assert split("mx", w, 1.0, "sg13_hv_nmos", widest) == expected


@pytest.mark.parametrize("nets, narrowest, expected", [
    (["x", "y", "z"], {"x": 1000, "y": 5000, "z": 3000}, ("z", "x", "y")),
    (["x", "y", "z"], {"x": 5000, "y": 1000, "z": 3000}, ("z", "y", "x")),
    (["x", "y"], {"x": 2000, "y": 1000}, ("y", "x")),
    (["x", "y"], {"x": 1000, "y": 2000}, ("x", "y")),
    (["x", "y", "z", "u"], {"x": 4000, "y": 3000, "z": 2000, "u": 1000}, ("y", "u", "z", "x")),
])
def test_the_narrowest_fingers_take_the_middle_tracks(nets, narrowest, expected):
    assert track_order(nets, narrowest) == expected


@pytest.mark.parametrize("stack, model, ports, start, reason", [
    (changed("mp_copy", model="sg13_lv_pmos"), "sg13_hv_pmos", P_PORTS, "mp_copy:", "sg13_lv_pmos"),
    (changed("mn_stop", model="nokit_nmos"), "sg13_hv_pmos", P_PORTS, "mn_stop:", "nokit_nmos"),
    (STACK, "nokit_pmos", P_PORTS, "device:", "nokit_pmos"),
    (changed("mn_stop", w=0.29), "sg13_hv_nmos", N_PORTS, "mn_stop: w:", "0.3 um"),
    (changed("mn_stop", l=0.44), "sg13_hv_nmos", N_PORTS, "mn_stop: l:", "0.45 um"),
    (changed("mp_start", l=0.39), "sg13_hv_pmos", P_PORTS, "mp_start: l:", "0.4 um"),
    (changed("mn_stop", w="1"), "sg13_hv_nmos", N_PORTS, "mn_stop: w:", "size in um"),
    (changed("mn_sense", w=5.01), "sg13_hv_nmos", N_PORTS, "mn_sense:", "2 equal units"),
    (changed("mp_copy", body="pc"), "sg13_hv_pmos", P_PORTS, "mp_copy:", "body on pc"),
    (changed("mp_start", drain="inner"), "sg13_hv_pmos", P_PORTS, "ports ['kick']", "touch no"),
    (changed("mp_start", gate="vdd"), "sg13_hv_pmos", P_PORTS, "ports ['bias']", "touch no"),
    (STACK, "sg13_hv_pmos", ("vdd", "bias", "kick", "pc", "b"), "mn_diode: net ncas leaves the sg13_hv_pmos",
     "no port"),
    (STACK, "sg13_hv_nmos", N_PORTS[:-1] + ("vdd", "b"), "ports ['vdd']", "touch no"),
    (tuple(entry for entry in STACK if entry[1] == "sg13_hv_pmos"), "sg13_hv_nmos", N_PORTS, "the stack holds no",
     "sg13_hv_nmos"),
])
def test_a_stack_the_cell_cannot_draw_is_refused(stack, model, ports, start, reason):
    with pytest.raises(ValueError) as error:
        device_rows("rows", model, ports, stack)
    assert str(error.value).startswith(start)
    assert reason in str(error.value)


def test_a_net_inside_one_model_that_the_other_uses_is_refused():
    # pc leaves the NMOS devices for the PMOS ones, so it must be a port of the NMOS cell
    with pytest.raises(ValueError, match="^mp_mirror: net pc leaves the sg13_hv_nmos devices but is no port"):
        device_rows("rows", "sg13_hv_nmos", ("vss", "kick", "ncas", "b"), STACK)


def test_too_many_devices_are_refused():
    stack = tuple((f"mn{index}", "sg13_hv_nmos", "d", "g", "vss", "vss", 2.0, 1.0)
                  for index in range(len(rows_module.KEYS) + 1))
    with pytest.raises(ValueError, match=f"^many: {len(rows_module.KEYS) + 1} devices, more than the "
                                         f"{len(rows_module.KEYS)}"):
        device_rows("many", "sg13_hv_nmos", ("vss", "d", "g", "b"), stack)
    assert isinstance(device_rows("many", "sg13_hv_nmos", ("vss", "d", "g", "b"), stack[:-1]), Cell)


def test_more_tracks_than_the_units_hold_are_refused():
    # four source and drain nets need 2.8 um over the tallest unit
    stack = (("mn_a", "sg13_hv_nmos", "x", "g", "y", "vss", 2.79, 1.0),
             ("mn_b", "sg13_hv_nmos", "z", "g", "u", "vss", 2.79, 1.0))
    with pytest.raises(ValueError, match="^tracks: the row at l = 1 um needs 4 source and drain tracks, 2.8 um"):
        device_rows("tracks", "sg13_hv_nmos", ("x", "y", "z", "u", "g", "b"), stack)
    wide = tuple(entry[:6] + (2.8, 1.0) for entry in stack)
    assert isinstance(device_rows("tracks", "sg13_hv_nmos", ("x", "y", "z", "u", "g", "b"), wide), Cell)


def test_a_narrow_finger_reaches_tracks_beyond_its_diffusion():
    # four tracks over 5 um reach past both ends of the 1 um finger
    fingers = {"A": Finger("x", "g", "s", 5000), "B": Finger("y", "g", "z", 1000),
               DUMMY: Finger("b", "b", "b", 5000)}
    rows = [Row("AB", 1000, ("y", "x", "s", "z"), ("g",))]
    layout, top, _ports = mos_array.draw_array("narrow", "sg13_hv_nmos", fingers, rows, 1,
                                               ("g", "x", "y", "s", "z"), ())

    def region(name):
        return db.Region(top.begin_shapes_rec(kit.layer(layout, name)))

    metal = region("Metal1").merged()
    contacts = region("Cont")
    for cut in region("Via1").each():
        landing = metal.interacting(db.Region(cut))
        assert not landing.interacting(contacts).is_empty(), f"Via1 at {cut.bbox()} reaches no contact"


def one_row(model, width, gate_tracks):
    """Three devices of one size at l = 10 um on as many gates as asked, and their ports."""
    supply = "vdd" if kit.device(model).well == "nwell" else "vss"
    stack = tuple((f"m{index}", model, f"d{index}", f"g{min(index, gate_tracks)}", supply, supply, width, 10.0)
                  for index in (1, 2, 3))
    ports = (supply,) + tuple(f"g{index}" for index in range(1, gate_tracks + 1)) + ("d1", "d2", "d3", "b")
    return stack, ports


def tie_gaps(cell):
    """Gaps between the tie rows, bottom to top, in nm."""
    ties = [box for box in (shape.bbox() for shape in cell.top.shapes(kit.layer(cell.layout, "Activ")).each())
            if box.width() > box.height()]
    ties.sort(key=lambda box: box.bottom)
    return [upper.bottom - lower.top for lower, upper in zip(ties, ties[1:])]


@pytest.mark.parametrize("model, rule", [("sg13_hv_pmos", "LU.a"), ("sg13_hv_nmos", "LU.b")])
@pytest.mark.parametrize("gate_tracks, widest", [(1, 37.7), (2, 37.0), (3, 36.3)])
def test_the_widest_unit_of_a_row_depends_on_its_gate_tracks(model, rule, gate_tracks, widest):
    stack, ports = one_row(model, widest, gate_tracks)
    cell = device_rows("rows", model, ports, stack, widest)
    # the middle of a finger lies exactly 20 um from both tie rows
    assert tie_gaps(cell) == [40000]

    past = round(widest + 0.01, 2)
    stack, ports = one_row(model, past, gate_tracks)
    tracks = "1 gate track" if gate_tracks == 1 else f"{gate_tracks} gate tracks"
    with pytest.raises(ValueError) as error:
        device_rows("rows", model, ports, stack, past)
    assert str(error.value) == (
        f"rows: units of {past:g} um (m1) are above {widest:g} um, the widest that the row at l = 10 um allows "
        f"with {tracks}, beyond which the middle of a finger lies more than 20 um from both tie rows "
        f"(latch-up rule {rule})")


@pytest.mark.parametrize("narrow_l", [2.0, 0.5])
@pytest.mark.parametrize("reverse", [False, True])
def test_a_row_of_narrow_units_bounds_the_widest_unit_of_another_row(narrow_l, reverse):
    # Every row is as tall as the widest unit, so the row with three gate tracks sets the
    # limit, whether it lies below (l = 2 um) or above (l = 0.5 um) the row of the wide unit.
    def stack(wide):
        entries = (("mp_wide", "sg13_hv_pmos", "dw", "g1", "vdd", "vdd", wide, 1.0),
                   *((f"mp_narrow{index}", "sg13_hv_pmos", f"d{index}", f"g{index}", "vdd", "vdd", 2.0, narrow_l)
                     for index in (1, 2, 3)))
        return entries[::-1] if reverse else entries

    ports = ("vdd", "g1", "g2", "g3", "dw", "d1", "d2", "d3", "b")
    cell = device_rows("mixed", "sg13_hv_pmos", ports, stack(36.3), 40.0)
    assert max(tie_gaps(cell)) == 40000
    with pytest.raises(ValueError, match=f"^mixed: units of 36.31 um \\(mp_wide\\) are above 36.3 um, the widest "
                                         f"that the row at l = {narrow_l:g} um allows with 3 gate tracks"):
        device_rows("mixed", "sg13_hv_pmos", ports, stack(36.31), 40.0)


def test_the_catalog_keeps_a_row_at_its_widest_unit():
    params = next(params for params in catalog.DEVICE_ROWS if params.name == "rows_pmos_widest")
    assert {entry[6] for entry in params.stack} == {36.3}
    assert len({entry[3] for entry in params.stack}) == 3
    wider = tuple(entry[:6] + (36.31, entry[7]) for entry in params.stack)
    with pytest.raises(ValueError, match="latch-up rule LU.a"):
        device_rows(params.name, params.model, params.ports, wider, 36.31)


def metal1_islands(cell):
    """Areas of the merged Metal1 shapes of a built cell, in um2."""
    metal = db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, "Metal1"))).merged()
    assert not metal.is_empty()
    return sorted(polygon.area() * cell.layout.dbu ** 2 for polygon in metal.each())


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("w", [0.3, 0.31, 0.32, 0.33, 0.56, 0.57])
def test_a_narrow_unit_on_the_middle_track_keeps_the_least_metal1_area(model, w):
    supply = "vdd" if model == "sg13_hv_pmos" else "vss"
    stack = (("m_narrow", model, "d1", "g1", supply, supply, w, 0.45),
             ("m_wide", model, "d3", "g1", supply, supply, 5.0, 0.45))
    chosen, _supply = rows_module.devices(stack, model, (supply, "g1", "d1", "d3", "b"))
    _fingers, rows, _names = rows_module.plan("narrow", model, chosen)
    # the supply's track runs through the middle of the narrow finger
    assert rows[0].sd_tracks == ("d1", supply, "d3")

    cell = device_rows("narrow", model, (supply, "g1", "d1", "d3", "b"), stack)
    assert metal1_islands(cell)[0] >= 0.09


def test_the_catalog_keeps_a_narrow_unit_on_the_middle_track():
    params = next(params for params in catalog.DEVICE_ROWS if params.name == "rows_nmos_narrow")
    chosen, _supply = rows_module.devices(params.stack, params.model, params.ports, params.widest_unit)
    _fingers, rows, _names = rows_module.plan(params.name, params.model, chosen)
    narrowest = min(entry[6] for entry in params.stack)
    assert narrowest == kit.device(params.model).w_min / 1000
    short = next(row for row in rows if len(row.pattern) > 1)
    assert len(short.sd_tracks) % 2 == 1
    assert metal1_islands(catalog.builders()[params.name]())[0] >= 0.09
