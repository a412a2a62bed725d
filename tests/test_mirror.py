import tomllib
from pathlib import Path

import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.centroid import balance, chain_centroids
from luzprim.primitives.mirror import MirrorParams, draw_mirror, drawable, mirror, nearest_ratio

CASES = Path(__file__).parent / "cases"
BASE = dict(name="mir", device="sg13_hv_pmos", w=4.0, l=1.0, l_cascode=0.5, ref=1, out=4)


def params(**changes):
    return MirrorParams(**{**BASE, **changes})


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


# just past each limit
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
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert limit in message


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
@pytest.mark.parametrize("unit", catalog.MIRRORS, ids=lambda unit: unit.name)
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
