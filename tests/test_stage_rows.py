import dataclasses

import klayout.db as db
import pytest

from luzprim import catalog, kit
from luzprim.primitives import stage_rows as rows
from luzprim.primitives.stage_rows import Stage, StageRowsParams

PORTS = ("en", "probe", "vdd", "vss")
RING = (
    Stage("nand", "nand", ("ring_3", "en"), "ring_1"),
    Stage("inverter_2", "inverter", ("ring_1",), "ring_2"),
    Stage("inverter_3", "inverter", ("ring_2",), "ring_3"),
    Stage("buffer", "inverter", ("ring_3",), "probe", 2),
)


def params(**changes):
    return dataclasses.replace(StageRowsParams("ring", RING, PORTS, wn=0.5, wp=1.0, l=1.5), **changes)


def replaced(index, **changes):
    stages = list(RING)
    stages[index] = dataclasses.replace(stages[index], **changes)
    return tuple(stages)


# the parameter set
@pytest.mark.parametrize("changes, match", [
    (dict(stages=replaced(1, kind="nor")), "neither 'inverter' nor 'nand'"),
    (dict(stages=replaced(0, fingers=2)), "one finger a device"),
    (dict(stages=replaced(1, inputs=("ring_1", "en"))), "takes 1 input"),
    (dict(stages=replaced(2, output="ring_2")), "driven by inverter_2 too"),
    (dict(stages=replaced(0, inputs=("ring_3", "loose"))), "input loose is driven by no stage"),
    (dict(stages=replaced(3, output="spare")), "output spare drives no stage"),
    (dict(stages=replaced(1, inputs=("vdd",))), "vdd is a supply"),
    (dict(stages=replaced(2, name="inverter_2")), "two stages of this name"),
    (dict(ports=("en", "probe", "vdd")), "must hold vdd and vss"),
    (dict(ports=("en", "probe", "spare", "vdd", "vss")), r"\['spare'\] touch no stage"),
    (dict(stages=()), "no stage to draw"),
    (dict(l=0.89), "below 0.9 um"),
    (dict(l=0.4), "below the kit minimum"),
    (dict(wn=0.29), "below the kit minimum"),
    (dict(wp=1.005), "not a multiple of 0.01 um"),
])
def test_params_refuse(changes, match):
    with pytest.raises(ValueError, match=match):
        params(**changes)


@pytest.mark.parametrize("field, model", [("wn", "sg13_hv_nmos"), ("wp", "sg13_hv_pmos")])
def test_widest_finger_at_the_latch_up_limit(field, model):
    limit = rows.mos_array.width_limit(model, 1) / 1000
    params(**{field: limit})
    with pytest.raises(ValueError, match=rows.mos_array.latchup_rule(model).replace(".", r"\.")):
        params(**{field: round(limit + 0.01, 2)})


def test_shortest_length_is_drawn():
    params(l=0.9)


# the netlist
def test_netlist_has_one_device_a_finger_on_its_supply():
    islands = [rows.island(stage) for stage in RING]
    instances = rows.netlist(params(), islands)
    assert len(instances) == 2 * (2 + 1 + 1 + 2)
    for instance in instances:
        body = "vss" if instance.model == "sg13_hv_nmos" else "vdd"
        assert instance.nets[3] == body
    by_name = {instance.name: instance.nets[:3] for instance in instances}
    # the NAND: ring_3 on the series device at vss, en at the output, both PMOS in parallel
    assert by_name["mn_nand_1"] == ("nand_x", "ring_3", "vss")
    assert by_name["mn_nand_2"] == ("ring_1", "en", "nand_x")
    assert by_name["mp_nand_1"] == ("ring_1", "ring_3", "vdd")
    assert by_name["mp_nand_2"] == ("ring_1", "en", "vdd")
    assert by_name["mn_buffer_1"] == by_name["mn_buffer_2"] == ("probe", "ring_3", "vss")
    assert by_name["mp_inverter_2"] == ("ring_2", "ring_1", "vdd")


def test_islands_alternate_supply_and_output():
    island = rows.island(Stage("buffer", "inverter", ("a",), "b", 3))
    assert island.n_stripes == ("vss", "b", "vss", "b")
    assert island.p_stripes == ("vdd", "b", "vdd", "b")
    nand = rows.island(RING[0])
    assert nand.n_stripes == ("vss", "nand_x", "ring_1") and nand.p_stripes == ("vdd", "ring_1", "vdd")


# the bridge levels
@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_spans_take_two_levels_in_either_order(order):
    spans = dict(list({"long": (0, 5000), "short": (4000, 6000)}.items())[::order])
    levels = rows.bridge_levels(spans)
    assert levels["long"] != levels["short"]


@pytest.mark.parametrize("order", [1, -1])
def test_spans_share_a_level_at_the_gap_and_not_a_nanometre_closer(order):
    gap = rows.BRIDGE_END_GAP
    apart = dict(list({"first": (0, 1000), "second": (1000 + gap, 3000)}.items())[::order])
    assert len(set(rows.bridge_levels(apart).values())) == 1
    close = dict(list({"first": (0, 1000), "second": (999 + gap, 3000)}.items())[::order])
    assert len(set(rows.bridge_levels(close).values())) == 2


def test_no_span_gives_no_level():
    assert rows.bridge_levels({}) == {}


# the layout
@pytest.fixture(scope="module")
def ring():
    return rows.stage_rows(params())


def test_ports_on_their_sides(ring):
    ports = {port.name: port for port in ring.ports}
    assert list(ports) == list(PORTS)
    box = ring.top.bbox()
    assert ports["en"].layer == ports["probe"].layer == "Metal3"
    assert ports["en"].box.center().x < box.center().x < ports["probe"].box.center().x
    assert ports["vss"].box.top < ports["vdd"].box.bottom


def test_every_finger_is_a_pcell_of_one_size(ring):
    names = [ring.layout.cell(instance.cell_index).name for instance in ring.top.each_inst()]
    assert len(names) == 2 * 6
    assert sum(name.startswith("nmosHV") for name in names) == sum(name.startswith("pmosHV") for name in names) == 6


def test_poly_never_reaches_a_tie(ring):
    # the ties are the only Activ of the top cell, one frame around each row
    layout = ring.layout
    poly = db.Region(ring.top.begin_shapes_rec(kit.layer(layout, "GatPoly")))
    ties = db.Region(ring.top.shapes(kit.layer(layout, "Activ"))).merged()
    assert ties.count() == 2 and all(shape.holes() == 1 for shape in ties.each())
    assert (poly & ties).is_empty()


def test_catalog_cell_builds():
    cell = catalog.builders()["stages_ring3"]()
    assert cell.port_names() == list(PORTS)
    assert len(cell.devices) == 12


def test_more_bridge_levels_than_the_gap_holds_move_the_pmos_row_up():
    # every output a port, so each bridge runs on to the right side and no two share a level
    def chain(count):
        stages = tuple(Stage(f"inverter_{number}", "inverter", ("a" if number == 1 else f"y{number - 1}",),
                             f"y{number}") for number in range(1, count + 1))
        ports = ("a",) + tuple(f"y{number}" for number in range(1, count + 1)) + ("vdd", "vss")
        return rows.stage_rows(StageRowsParams(f"chain{count}", stages, ports, wn=0.5, wp=1.0, l=1.5))

    fits, moved = chain(4), chain(6)
    assert moved.top.bbox().height() - fits.top.bbox().height() >= rows.BRIDGE_PITCH
    ports = {port.name: port.box for port in moved.ports}
    levels = {ports[f"y{number}"].center().y for number in range(1, 7)}
    assert len(levels) == 6
