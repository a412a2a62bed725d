import klayout.db as db
import pytest

from luzprim import catalog, kit
from luzprim.floorplan import Floorplan

PAIR = "dp_pmos_cmfb"
MIRROR = "mir_nmos_cmfb"


@pytest.fixture(scope="module")
def cells():
    table = catalog.builders()
    return {name: table[name]() for name in (PAIR, MIRROR)}


def test_place_puts_the_turned_box_at_the_corner(cells):
    plan = Floorplan("t")
    for rotation in range(4):
        box = plan.place(f"x{rotation}", cells[PAIR], rotation, 10000 * rotation, -5000)
        assert (box.left, box.bottom) == (10000 * rotation, -5000)
    with pytest.raises(ValueError, match="placed twice"):
        plan.place("x0", cells[PAIR], 0, 0, 0)


@pytest.mark.parametrize("name", [PAIR, MIRROR])
@pytest.mark.parametrize("rotation", [0, 1])
def test_right_bar_lies_on_the_same_nets_metal3(cells, name, rotation):
    plan = Floorplan("t")
    cell = cells[name]
    plan.place("x", cell, rotation, 0, 0)
    trans = plan.placed["x"][1]
    metal3 = db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, "Metal3"))).transformed(trans)
    for port in (entry for entry in cell.ports if entry.layer == "Metal3"):
        left, right = plan.port("x", port.name), plan.port("x", port.name, "right")
        assert (db.Region(right) - metal3).is_empty()
        assert left != right
        # the two bars keep their size and run the same way
        assert (left.width(), left.height()) == (right.width(), right.height())


def test_right_bar_of_a_metal1_port_fails(cells):
    plan = Floorplan("t")
    plan.place("x", cells[PAIR], 0, 0, 0)
    with pytest.raises(ValueError, match="no right bar"):
        plan.port("x", "b", "right")
    with pytest.raises(ValueError, match="no port"):
        plan.port("x", "nokit")
    with pytest.raises(ValueError, match="neither"):
        plan.port("x", "da", "middle")


def test_wire_must_be_straight():
    plan = Floorplan("t")
    with pytest.raises(ValueError, match="not straight"):
        plan.wire("a", "Metal4", (0, 0), (1000, 1000))


@pytest.mark.parametrize("gap, clash", [(239, True), (240, False)])
def test_two_nets_closer_than_the_space_clash(gap, clash):
    # 0.5 um wires need 0.24 um (Mn.e); the nets come in both orders of drawing
    for first, second in (("a", "b"), ("b", "a")):
        plan = Floorplan("t")
        plan.wire(first, "Metal4", (0, 0), (10000, 0))
        plan.wire(second, "Metal4", (0, 500 + gap), (10000, 500 + gap))
        assert bool(plan.clashes()) == clash


def test_one_net_may_touch_itself_and_other_layers():
    plan = Floorplan("t")
    plan.wire("a", "Metal4", (0, 0), (10000, 0))
    plan.wire("a", "Metal4", (5000, 0), (5000, 5000))
    plan.wire("b", "Metal5", (0, 0), (10000, 0))
    plan.via("b", "Metal3", "Metal5", (20000, 0))
    assert plan.clashes() == []
    plan.via("c", "Metal3", "Metal4", (5000, 3000))
    assert plan.clashes() == ["Metal4: a and c"]


def cuts(plan, layer):
    return [shape.bbox() for shape in plan.top.shapes(kit.layer(plan.layout, layer)).each()]


def test_via_array_fills_every_level_inside_its_enclosure():
    plan = Floorplan("t")
    box = db.Box(0, 0, 2000, 1000)
    plan.via_array("a", "Metal3", "Metal5", box)
    for layer in ("Via3", "Via4"):
        found = cuts(plan, layer)
        # 0.19 um cuts at a 0.48 um pitch in 1.9 by 0.9 um: four across and two up
        assert len(found) == 8
        assert all(cut.width() == cut.height() == 190 for cut in found)
        assert all(box.enlarged(-50, -50).contains(cut.p1) and box.enlarged(-50, -50).contains(cut.p2)
                   for cut in found)
    assert cuts(plan, "Via2") == []
    assert [net for net, _box in plan.wires["Metal4"]] == ["a"]


def test_via_array_refuses_a_box_that_holds_no_cut():
    plan = Floorplan("t")
    with pytest.raises(ValueError, match="holds no TopVia1 cut"):
        plan.via_array("a", "Metal5", "TopMetal1", db.Box(0, 0, 1200, 1200))
    with pytest.raises(ValueError, match="is not below"):
        plan.via_array("a", "Metal4", "Metal3", db.Box(0, 0, 1000, 1000))


def test_tracks_run_from_bar_to_bar(cells):
    plan = Floorplan("t")
    plan.place("x", cells[MIRROR], 0, 0, 0)
    left, right = plan.port("x", "s"), plan.port("x", "s", "right")
    found = plan.tracks("x", "s")
    assert len(found) == 1
    assert found[0].touches(left) and found[0].touches(right)
    assert found[0].left <= left.left and found[0].right >= right.right


def test_tracks_of_a_cell_without_metal2_fail():
    cell = catalog.builders()[MIRROR]()
    metal2 = kit.layer(cell.layout, "Metal2")
    for each in cell.layout.each_cell():
        each.clear(metal2)
    plan = Floorplan("t")
    plan.place("x", cell, 0, 0, 0)
    with pytest.raises(ValueError, match="no Metal2 track from bar to bar on s"):
        plan.tracks("x", "s")
