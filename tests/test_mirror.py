import tomllib
from pathlib import Path

import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.centroid import balance, chain_centroids
from luzprim.primitives import mos_array
from luzprim.primitives.mirror import MirrorParams, draw_mirror, drawable, mirror, nearest_ratio, rows

CASES = Path(__file__).parent / "cases"
BASE = dict(name="mir", device="sg13_hv_pmos", w=4.0, l=1.0, l_cascode=0.5, ref=1, out=4)


def params(**changes):
    return MirrorParams(**{**BASE, **changes})


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


# just past each limit
def assert_refused(changes, parameter, limit):
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert limit in message


@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(ref=0), "ref", "limit of 1"),
    (dict(out=0), "out", "limit of 1"),
    (dict(out=-4), "out", "limit of 1"),
    (dict(ref=1.0), "ref", "whole number"),
    (dict(out="4"), "out", "whole number"),
    (dict(out=True), "out", "whole number"),
    (dict(rows=0), "rows", "limit of 1"),
    (dict(dummies=0), "dummies", "limit of 1"),
    (dict(ref=1, out=1), "ref", "odd number of rows"),
    (dict(ref=1, out=3), "ref", "odd number of rows"),
    (dict(ref=3, out=3, rows=3), "ref", "odd number of rows"),
    (dict(ref=1, out=4, rows=2), "ref", "rows = 2"),
    (dict(ref=2, out=3, rows=2), "out", "rows = 2"),
    (dict(ref=1, out=3, rows=2), "ref", "rows = 2 can draw is 2:6"),
    (dict(ref=3, out=5, rows=2), "ref", "rows = 2 can draw is 6:10"),
    (dict(ref=5, out=3, rows=2), "ref", "rows = 2 can draw is 10:6"),
    (dict(ref=1, out=3), "ref", "rows = 1 can draw is 2:6"),
    (dict(ref=1, out=1), "ref", "rows = 1 can draw is 2:2"),
    (dict(ref=1, out=4, rows=2), "ref", "rows = 2 can draw is 2:8"),
    (dict(ref=2, out=3, rows=2), "out", "rows = 2 can draw is 4:6"),
    (dict(ref=3, out=3, rows=3), "ref", "rows = 3 can draw is 6:6"),
    (dict(ref=2, out=4, rows=3), "ref", "rows = 3 can draw is 3:6"),
    (dict(ref=3, out=3, rows=4), "ref", "rows = 4 can draw is 4:4"),
    (dict(l=0.39), "l", "0.4 um"),
    (dict(l_cascode=0.39), "l_cascode", "0.4 um"),
    (dict(device="sg13_hv_nmos", l=0.44), "l", "0.45 um"),
    (dict(device="sg13_hv_nmos", l=0.45, l_cascode=0.44), "l_cascode", "0.45 um"),
    (dict(w=0.29), "w", "kit minimum of 0.3 um"),
    (dict(w=2.79), "w", "2.8 um"),
    (dict(w=37.71), "w", "LU.a"),
    (dict(device="sg13_hv_nmos", l=0.45, l_cascode=0.45, w=37.71), "w", "LU.b"),
    (dict(w=4.005), "w", "0.01 um"),
    (dict(l_cascode=None), "l_cascode", "size in um"),
    (dict(device="nokit_pmos"), "device", "sg13_hv_pmos"),
])
def test_past_a_limit_is_refused(changes, parameter, limit):
    assert_refused(changes, parameter, limit)


# just inside each limit
@pytest.mark.parametrize("changes", [
    dict(ref=2, out=2, rows=2),
    dict(ref=2, out=2),
    dict(ref=1, out=2),
    dict(ref=2, out=1),
    dict(ref=2, out=6, rows=2),
    dict(ref=6, out=10, rows=2),
    dict(ref=2, out=6, rows=1),
    dict(ref=3, out=6, rows=3),
    dict(ref=6, out=6, rows=3),
    dict(ref=4, out=4, rows=4),
    dict(l=0.4, l_cascode=0.4),
    dict(device="sg13_hv_nmos", l=0.45, l_cascode=0.45),
    dict(w=2.8),
    dict(w=37.7, ref=1, out=2),
    dict(dummies=2),
])
def test_inside_the_limits_builds(changes):
    assert isinstance(mirror(params(**changes)), Cell)


# the fewest units at the same ratio that a form can draw
@pytest.mark.parametrize("ref, out, rows, nearest", [
    (1, 3, 2, (2, 6)),
    (3, 1, 2, (6, 2)),
    (3, 5, 2, (6, 10)),
    (2, 6, 2, (2, 6)),
    (1, 3, 1, (2, 6)),
    (1, 2, 1, (1, 2)),
    (2, 1, 1, (2, 1)),
    (1, 1, 3, (6, 6)),
    (2, 4, 3, (3, 6)),
    (4, 12, 1, (2, 6)),
    (2, 5, 4, (8, 20)),
])
def test_nearest_ratio(ref, out, rows, nearest):
    assert nearest_ratio(ref, out, rows) == nearest
    assert drawable(*nearest, rows)


# placement
@pytest.mark.parametrize("changes, expected", [
    (dict(ref=1, out=20), ["O" * 10 + "R" + "O" * 10]),
    (dict(ref=1, out=4), ["OOROO"]),
    (dict(ref=2, out=6), ["OOORROOO"]),
    (dict(ref=2, out=2), ["ORRO"]),
    (dict(ref=2, out=2, rows=2), ["OR", "RO"]),
    (dict(ref=4, out=4, rows=2), ["ORRO", "ORRO"]),
])
def test_rows_interdigitate(changes, expected):
    assert params(**changes).patterns() == expected


@pytest.mark.parametrize("changes, limit", [
    (["OOROO", "OOROO"], "rows = 1"),
    (["OOXOO"], "other than R and O"),
    ([""], "other than R and O"),
    (["OORO"], "out = 4"),
])
def test_drawn_patterns_are_checked(changes, limit):
    with pytest.raises(ValueError) as error:
        draw_mirror(params(), changes)
    assert str(error.value).startswith("patterns:")
    assert limit in str(error.value)


# netlist
@pytest.mark.parametrize("changes", [
    dict(),
    dict(ref=1, out=20, w=20.0),
    dict(ref=2, out=6, device="sg13_hv_nmos", l=2.0, l_cascode=1.0, dummies=2),
    dict(ref=2, out=2, rows=2),
])
def test_device_counts_follow_the_ratio(changes):
    unit = params(**changes)
    ports, instances = views.parse_subcircuit(mirror(unit).spice)
    assert ports == ["dr", "do", "g", "gc", "s", "b"]
    groups = {}
    for instance in instances:
        values = dict(instance.params)
        assert instance.model == unit.device
        assert values["ng"] == "1"
        assert microns(values["w"]) == pytest.approx(unit.w)
        groups.setdefault(instance.nets, []).append(microns(values["l"]))
    assert groups[("xr", "g", "s", "b")] == [unit.l] * unit.ref
    assert groups[("xo", "g", "s", "b")] == [unit.l] * unit.out
    assert groups[("dr", "gc", "xr", "b")] == [unit.l_cascode] * unit.ref
    assert groups[("do", "gc", "xo", "b")] == [unit.l_cascode] * unit.out
    assert sorted(groups[("b", "b", "b", "b")]) == sorted([unit.l, unit.l_cascode] * 2 * unit.dummies * unit.rows)
    assert len(groups) == 5


def test_ratio_of_the_tail_mirror():
    tail = next(unit for unit in catalog.MIRRORS if unit.name == "mir_pmos_tail")
    assert tail.ratio == 20
    _ports, instances = views.parse_subcircuit(mirror(tail).spice)
    outputs = [instance for instance in instances if instance.nets[0] == "xo"]
    references = [instance for instance in instances if instance.nets[0] == "xr"]
    assert len(outputs) == 20 * len(references)


# layout
def test_every_port_is_labelled():
    cell = mirror(params())
    labels = []
    for name in ("Metal1.text", "Metal3.text"):
        labels += [shape.text_string for shape in cell.top.shapes(kit.layer(cell.layout, name)).each()]
    assert sorted(labels) == sorted(["dr", "do", "g", "gc", "s", "b"])


# common centroid of reference and output, traced from the drains
@pytest.mark.parametrize("unit", [unit for unit in catalog.MIRRORS if unit.ports[:2] == ("dr", "do")
                                  and unit.cascode], ids=lambda unit: unit.name)
def test_catalog_mirror_balanced(tmp_path, unit):
    path = mirror(unit).write(tmp_path)[0]
    chains = chain_centroids(path, nets=("dr", "do"), hops=2)
    for hop in range(2):
        assert [chains["dr"][hop].gates, chains["do"][hop].gates] == [unit.ref, unit.out]
        result = balance({"dr": chains["dr"][hop], "do": chains["do"][hop]}, tolerance_nm=5)
        assert result.within, (hop, result)


def test_unbalanced_case(tmp_path):
    case = tomllib.loads((CASES / "unbalanced_mirror.toml").read_text())
    unit = MirrorParams(**case["params"])
    layout, top, _ports = draw_mirror(unit, case["patterns"])
    path = tmp_path / "unbalanced.gds"
    layout.write(str(path))
    chains = chain_centroids(path, nets=("dr", "do"), hops=2)
    for hop in range(2):
        result = balance({"dr": chains["dr"][hop], "do": chains["do"][hop]}, tolerance_nm=5)
        assert not result.within
        assert result.dx > 5


# forms: without cascodes, separate sources, output groups and their own cascode gates
PLAIN = dict(cascode=False, l_cascode=None)
GROUPS = dict(ref=2, out=(2, 8, 2), rows=2, w=6.0)
TRIM = dict(ref=2, out=(4, 1, 2, 4), w=7.0, cascode_gates="separate")


@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(cascode="yes"), "cascode", "neither True nor False"),
    (dict(cascode=1), "cascode", "neither True nor False"),
    (dict(sources="common"), "sources", "neither 'shared' nor 'separate'"),
    (dict(cascode_gates=None), "cascode_gates", "neither 'shared' nor 'separate'"),
    (dict(PLAIN, out=(4,), cascode_gates="separate"), "cascode_gates", "cascode = True"),
    (dict(cascode_gates="separate"), "cascode_gates", "tuple of groups, such as (4,)"),
    (dict(out=()), "out", "no output group"),
    (dict(out=[2, 2]), "out", "tuple"),
    (dict(out=(4, 0)), "out: group 2", "limit of 1"),
    (dict(out=(4, -1)), "out: group 2", "limit of 1"),
    (dict(out=(4, "1")), "out: group 2", "whole number"),
    (dict(out=(4, 1.0)), "out: group 2", "whole number"),
    (dict(out=(True, 4)), "out: group 1", "whole number"),
    (dict(ref=2, out=(2,) * 24, rows=2, w=35.0), "out", "limit of 23"),
    # placement
    (dict(ref=1, out=(4, 1, 2, 4)), "out", "rows = 1 can draw are ref = 2, out = (8, 2, 4, 8)"),
    (dict(ref=2, out=(4, 1, 2, 4), rows=2), "out", "group 2, 1 unit, cannot be spread evenly over rows = 2; "
                                                   "the nearest counts that rows = 2 can draw are ref = 4, "
                                                   "out = (8, 2, 4, 8)"),
    (dict(ref=1, out=(2, 2), rows=2), "ref", "rows = 2 can draw are ref = 2, out = (4, 4)"),
    (dict(ref=2, out=(2, 3), rows=2), "out", "group 2, 3 units, cannot be spread evenly over rows = 2"),
    (dict(ref=3, out=(3, 6), rows=3), "out", "rows = 3 can draw are ref = 6, out = (6, 12)"),
    (dict(ref=1, out=(1,)), "out", "rows = 1 can draw are ref = 2, out = (2,)"),
    (dict(ref=1, out=(1,), rows=3), "ref", "rows = 3 can draw are ref = 6, out = (6,)"),
    (dict(ref=1, out=(2, 1), cascode=False, sources="separate"), "out", "ref = 2, out = (4, 2)"),
    # tracks and latch-up
    (dict(GROUPS, w=5.59), "w", "5.6 um, the width that 8 source and drain tracks need"),
    (dict(TRIM, w=6.99), "w", "7 um, the width that 10 source and drain tracks need"),
    (dict(TRIM, w=34.91), "w", "above 34.9 um"),
    (dict(TRIM, w=34.91, device="sg13_hv_nmos", l=0.45, l_cascode=0.45), "w", "LU.b"),
    (dict(sources="separate", w=2.79), "w", "2.8 um"),
    (dict(PLAIN, w=2.09), "w", "2.1 um, the width that 3 source and drain tracks need"),
    (dict(PLAIN, sources="separate", w=2.79), "w", "2.8 um, the width that 4 source and drain tracks need"),
    (dict(PLAIN, l_cascode=0.39), "l_cascode", "0.4 um"),
    (dict(PLAIN, l_cascode="1"), "l_cascode", "size in um"),
])
def test_past_a_limit_of_a_form_is_refused(changes, parameter, limit):
    assert_refused(changes, parameter, limit)


@pytest.mark.parametrize("changes", [
    dict(PLAIN),
    dict(PLAIN, w=2.1),
    dict(PLAIN, sources="separate", w=2.8),
    dict(cascode=False, l_cascode=1.0, ref=2, out=16, rows=2, sources="separate", w=10.0),
    dict(sources="separate", w=2.8),
    dict(out=(4,)),
    dict(ref=2, out=(2, 2, 2), rows=2, w=5.6),
    dict(ref=3, out=(6, 6), rows=3, w=4.2),
    dict(ref=2, out=(1,), rows=1),
    dict(TRIM),
    dict(TRIM, w=34.9),
    dict(PLAIN, ref=2, out=(4, 2), sources="separate", w=4.2),
])
def test_a_form_inside_the_limits_builds(changes):
    assert isinstance(mirror(params(**changes)), Cell)


def test_the_group_limit_is_inside():
    assert len(params(ref=2, out=(2,) * 23, rows=2, w=35.0).outputs) == 23


@pytest.mark.parametrize("ref, out, rows, nearest", [
    (1, (4, 1, 2, 4), 1, (2, (8, 2, 4, 8))),
    (2, (4, 1, 2, 4), 1, (2, (4, 1, 2, 4))),
    (2, (4, 1, 2, 4), 2, (4, (8, 2, 4, 8))),
    (2, (2, 8, 2), 2, (2, (2, 8, 2))),
    (4, (8, 8), 1, (1, (2, 2))),
    (3, (3, 6), 3, (6, (6, 12))),
])
def test_nearest_counts_of_groups(ref, out, rows, nearest):
    assert nearest_ratio(ref, out, rows) == nearest
    assert drawable(*nearest, rows)


@pytest.mark.parametrize("changes, expected", [
    (dict(TRIM), ["EEACARBRACAEE"]),
    (dict(GROUPS), ["BBCARBB", "BBRACBB"]),
    (dict(ref=2, out=16, rows=2), ["OOOOROOOO", "OOOOROOOO"]),
    (dict(ref=2, out=(2, 2, 2), rows=2, w=5.6), ["CBAR", "RABC"]),
])
def test_groups_interdigitate(changes, expected):
    assert params(**changes).patterns() == expected


def test_groups_take_their_own_keys_in_explicit_rows():
    unit = params(ref=2, out=(2, 2), w=4.2)
    layout, _top, _ports = draw_mirror(unit, ["ABRRBA"])
    assert layout is not None
    with pytest.raises(ValueError, match="^patterns: row 'OORROO' holds something other than R and A and B"):
        draw_mirror(unit, ["OORROO"])
    with pytest.raises(ValueError, match=r"^patterns: 2 R and 3 A and 1 B units drawn for ref = 2 and "
                                         r"out = \(2, 2\)"):
        draw_mirror(unit, ["AARRBA"])


# ports and devices of each form: the ports, then the units on each set of nets
FORM_NETLISTS = [
    (dict(PLAIN), ["dr", "do", "g", "s", "b"],
     {("dr", "g", "s", "b"): 1, ("do", "g", "s", "b"): 4, ("b", "b", "b", "b"): 2}),
    (dict(PLAIN, sources="separate", ref=2, out=16, rows=2, w=10.0), ["dr", "do", "g", "sr", "so", "b"],
     {("dr", "g", "sr", "b"): 2, ("do", "g", "so", "b"): 16, ("b", "b", "b", "b"): 4}),
    (dict(sources="separate"), ["dr", "do", "g", "gc", "sr", "so", "b"],
     {("xr", "g", "sr", "b"): 1, ("xo", "g", "so", "b"): 4, ("dr", "gc", "xr", "b"): 1,
      ("do", "gc", "xo", "b"): 4, ("b", "b", "b", "b"): 4}),
    (dict(GROUPS), ["dr", "do1", "do2", "do3", "g", "gc", "s", "b"],
     {("xr", "g", "s", "b"): 2, ("xo1", "g", "s", "b"): 2, ("xo2", "g", "s", "b"): 8, ("xo3", "g", "s", "b"): 2,
      ("dr", "gc", "xr", "b"): 2, ("do1", "gc", "xo1", "b"): 2, ("do2", "gc", "xo2", "b"): 8,
      ("do3", "gc", "xo3", "b"): 2, ("b", "b", "b", "b"): 8}),
    (dict(TRIM), ["dr", "do1", "do2", "do3", "do4", "g", "gc", "gc1", "gc2", "gc3", "gc4", "s", "b"],
     {("xr", "g", "s", "b"): 2, ("xo1", "g", "s", "b"): 4, ("xo2", "g", "s", "b"): 1, ("xo3", "g", "s", "b"): 2,
      ("xo4", "g", "s", "b"): 4, ("dr", "gc", "xr", "b"): 2, ("do1", "gc1", "xo1", "b"): 4,
      ("do2", "gc2", "xo2", "b"): 1, ("do3", "gc3", "xo3", "b"): 2, ("do4", "gc4", "xo4", "b"): 4,
      ("b", "b", "b", "b"): 4}),
    (dict(PLAIN, ref=2, out=(4, 2), sources="separate", w=4.2),
     ["dr", "do1", "do2", "g", "sr", "so1", "so2", "b"],
     {("dr", "g", "sr", "b"): 2, ("do1", "g", "so1", "b"): 4, ("do2", "g", "so2", "b"): 2, ("b", "b", "b", "b"): 2}),
]


@pytest.mark.parametrize("changes, ports, expected", FORM_NETLISTS)
def test_ports_and_devices_of_each_form(changes, ports, expected):
    unit = params(**changes)
    cell = mirror(unit)
    found, instances = views.parse_subcircuit(cell.spice)
    assert found == ports
    assert cell.port_names() == ports
    assert views.symbol_pins(cell.symbol) == ports
    labels = []
    for name in ("Metal1.text", "Metal3.text"):
        labels += [shape.text_string for shape in cell.top.shapes(kit.layer(cell.layout, name)).each()]
    assert sorted(labels) == sorted(ports)

    counts = {}
    for instance in instances:
        values = dict(instance.params)
        assert instance.model == unit.device
        assert values["ng"] == "1"
        assert microns(values["w"]) == pytest.approx(unit.w)
        counts[instance.nets] = counts.get(instance.nets, 0) + 1
        lengths = {unit.l} if not unit.cascode else {unit.l, unit.l_cascode}
        assert microns(values["l"]) in lengths
    assert counts == expected
    assert len({instance.name for instance in instances}) == len(instances)


def test_group_units_are_named_by_group():
    _ports, instances = views.parse_subcircuit(mirror(params(**TRIM)).spice)
    names = {instance.name for instance in instances}
    assert {"MR1", "MR2", "MCR2", "MO2_1", "MCO2_1", "MO4_4", "MCO4_4", "MD4"} <= names
    assert not any(name.startswith(("MO5", "MCO5", "MD5")) for name in names)


def drains_and_hops(unit):
    return [group.drain for group in unit.groups()], 2 if unit.cascode else 1


def assert_groups_balanced(path, cell, unit):
    drains, hops = drains_and_hops(unit)
    chains = chain_centroids(path, nets=tuple(drains), hops=hops)
    box = cell.top.bbox()
    centre = (box.left + box.right) / 2
    for hop in range(hops):
        assert [chains[drain][hop].gates for drain in drains] == [group.units for group in unit.groups()]
        for drain in drains[1:]:
            result = balance({drains[0]: chains[drains[0]][hop], drain: chains[drain][hop]}, tolerance_nm=5)
            assert result.within, (hop, drain, result)
        assert abs(chains[drains[0]][hop].x - centre) <= 5, (hop, chains[drains[0]][hop].x, centre)


# every group on one centroid in the mirror and the cascode rows, traced from its drain
FORMS = [dict(PLAIN), dict(PLAIN, sources="separate", ref=2, out=16, rows=2, w=10.0), dict(sources="separate"),
         dict(GROUPS), dict(TRIM), dict(ref=3, out=(6, 6), rows=3, w=4.2), dict(ref=2, out=(2, 2, 2), rows=2, w=5.6),
         dict(PLAIN, ref=2, out=(4, 2), sources="separate", w=4.2)]


@pytest.mark.parametrize("changes", FORMS)
def test_every_group_shares_the_centroid(tmp_path, changes):
    unit = params(**changes)
    cell = mirror(unit)
    assert_groups_balanced(cell.write(tmp_path)[0], cell, unit)


@pytest.mark.parametrize("unit", [unit for unit in catalog.MIRRORS], ids=lambda unit: unit.name)
def test_catalog_groups_balanced(tmp_path, unit):
    cell = mirror(unit)
    assert_groups_balanced(cell.write(tmp_path)[0], cell, unit)


def test_separate_sources_share_no_diffusion(tmp_path):
    # the gates next to sr diffusion are the reference units alone, and those next to so the outputs
    unit = params(**PLAIN, sources="separate", ref=2, out=(4, 2), w=4.2)
    path = mirror(unit).write(tmp_path)[0]
    chains = chain_centroids(path, nets=("sr", "so1", "so2"), hops=1)
    assert [chains[net][0].gates for net in ("sr", "so1", "so2")] == [2, 4, 2]


def test_a_reversed_row_mirrors_the_gaps_of_its_partner(tmp_path):
    # The greedy split of BBRACBB puts its gaps after 3 and 5 units, not after 2 and 4,
    # which pulls the groups apart; the second row must take its partner's gaps reversed.
    unit = next(unit for unit in catalog.MIRRORS if unit.name == "mir_pmos_multi")
    drawn = rows(unit, unit.patterns())
    assert [row.island_lengths for row in drawn] == [None, None, (2, 2, 3), (2, 1, 1, 1, 2)]
    greedy = [row if row.island_lengths is None else mos_array.Row(row.pattern, row.length, row.sd_tracks,
                                                                   row.gate_tracks) for row in drawn]
    layout, top, _ports = mos_array.draw_array(unit.name, unit.device, unit.fingers(), greedy, unit.dummies,
                                               unit.bars, unit.ports)
    path = tmp_path / "greedy.gds"
    layout.write(str(path))
    chains = chain_centroids(path, nets=("dr", "do2"), hops=2)
    assert not balance({"dr": chains["dr"][1], "do2": chains["do2"][1]}, tolerance_nm=5).within


@pytest.mark.parametrize("pattern, lengths, limit", [
    ("BBRACBB", (2, 2, 2), "do not split the 7 fingers"),
    ("BBRACBB", (2, 0, 5), "do not split the 7 fingers"),
    ("BBRACBB", (3, 4), "fingers 'ACBB' of row 'BBRACBB' cannot share one diffusion"),
])
def test_island_lengths_that_do_not_fit_are_refused(pattern, lengths, limit):
    unit = next(unit for unit in catalog.MIRRORS if unit.name == "mir_pmos_multi")
    with pytest.raises(ValueError) as error:
        mos_array.islands(pattern, unit.fingers(), lengths)
    assert str(error.value).startswith("island_lengths:")
    assert limit in str(error.value)


# the default form, as every cell drawn without the options: its parameter text heads
# the views, so it must not name the options
DEFAULT_FORM = {
    "mir_pmos_tail": ("w=20.0, l=1.0, l_cascode=0.5, ref=1, out=20, rows=1, dummies=1", ["O" * 10 + "R" + "O" * 10]),
    "mir_nmos_bias": ("w=5.0, l=2.0, l_cascode=1.0, ref=2, out=5, rows=1, dummies=1", ["OOROROO"]),
    "mir_nmos_cmfb": ("w=5.0, l=2.0, l_cascode=1.0, ref=2, out=2, rows=1, dummies=1", ["ORRO"]),
    "mir_pmos_1to1": ("w=10.0, l=1.0, l_cascode=0.5, ref=2, out=2, rows=2, dummies=1", ["OR", "RO"]),
    "mir_nmos_1to4": ("w=5.0, l=1.0, l_cascode=0.5, ref=1, out=4, rows=1, dummies=1", ["OOROO"]),
}


@pytest.mark.parametrize("name", sorted(DEFAULT_FORM))
def test_the_default_form_is_drawn_as_before(name):
    unit = next(unit for unit in catalog.MIRRORS if unit.name == name)
    text, patterns = DEFAULT_FORM[name]
    device = "sg13_hv_pmos" if "pmos" in name else "sg13_hv_nmos"
    assert repr(unit) == f"MirrorParams(name={name!r}, device={device!r}, {text})"
    assert unit.patterns() == patterns
    assert unit.ports == ("dr", "do", "g", "gc", "s", "b")
    assert unit.mirror_tracks == ("xr", "s", "xo")
    assert unit.cascode_tracks == ("dr", "xr", "xo", "do")
    assert unit.bars == ("s", "g", "xr", "xo", "gc", "dr", "do")
    assert [row.island_lengths for row in rows(unit, patterns)] == (
        [None, None, (2,), (1, 1)] if unit.rows == 2 else [None, None])


def test_options_set_are_named_in_the_parameter_text():
    text = repr(params(**PLAIN, sources="separate"))
    assert text.endswith("rows=1, dummies=1, cascode=False, sources='separate')")
    assert "cascode_gates" not in text
