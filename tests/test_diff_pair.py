import klayout.db as db
import pytest

from luzprim import kit, views
from luzprim.cell import Cell
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair, draw_pair, netlist

BASE = dict(name="dp", device="sg13_hv_pmos", w=4.0, l=0.4, units=2)
GENERATOR = "luzprim.primitives.diff_pair"
LABEL_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text")


def params(**changes):
    return DiffPairParams(**{**BASE, **changes})


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def side_of(instance):
    return instance.name[1]


# just past each limit
@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(units=1, rows=1), "units", "limit of 2"),
    (dict(rows=0), "rows", "1"),
    (dict(dummies=0), "dummies", "1"),
    (dict(units=3, rows=2), "units", "rows = 2"),
    (dict(units=3, rows=3), "units", "odd number of rows"),
    (dict(l=0.39), "l", "0.4 um"),
    (dict(device="sg13_hv_nmos", l=0.44), "l", "0.45 um"),
    (dict(w=2.09), "w", "2.1 um"),
    (dict(w=2.79, sources="separate"), "w", "2.8 um"),
    (dict(w=4.005), "w", "0.01 um"),
    (dict(w=38.61), "w", "38.6 um"),
    (dict(w_a=38.61), "w_a", "38.6 um"),
    (dict(l=0.405), "l", "0.01 um"),
    (dict(w_a=2.09), "w_a", "2.1 um"),
    (dict(w_a=2.79, sources="separate"), "w_a", "2.8 um"),
    (dict(w_a=4.005), "w_a", "0.01 um"),
    (dict(sources="split"), "sources", "'shared' nor 'separate'"),
    (dict(sources=None), "sources", "'shared' nor 'separate'"),
    (dict(device="nodevice"), "device", "sg13_hv_pmos, sg13_hv_nmos"),
    (dict(units=2.0), "units", "whole number"),
    (dict(units=True), "units", "whole number"),
    (dict(units="2"), "units", "whole number"),
    (dict(rows=2.0), "rows", "whole number"),
    (dict(dummies=True), "dummies", "whole number"),
])
def test_past_a_limit_is_refused(changes, parameter, limit):
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert limit in message


# missing or garbled numbers
@pytest.mark.parametrize("changes, parameter", [
    (dict(w=None), "w"),
    (dict(w="4"), "w"),
    (dict(w=float("nan")), "w"),
    (dict(l=None), "l"),
    (dict(w_a="3"), "w_a"),
])
def test_garbled_size_is_refused(changes, parameter):
    with pytest.raises(ValueError) as error:
        params(**changes)
    assert str(error.value).startswith(f"{parameter}:")


# just inside each limit
@pytest.mark.parametrize("changes", [
    dict(units=2, rows=1),
    dict(units=4, rows=1),
    dict(rows=1),
    dict(dummies=1),
    dict(units=4, rows=2),
    dict(units=2, rows=2),
    dict(units=6, rows=3),
    dict(l=0.4),
    dict(device="sg13_hv_nmos", l=0.45),
    dict(w=2.1),
    dict(w=2.8, sources="separate"),
    dict(w=4.01, l=0.41),
    dict(w_a=2.1),
    dict(w=3.0, w_a=2.8, sources="separate"),
    dict(w_a=4.01),
    dict(w=38.6, w_a=38.6),
    dict(sources="shared"),
    dict(sources="separate"),
])
def test_inside_the_limits_builds(changes):
    assert isinstance(diff_pair(params(**changes)), Cell)


def test_two_units_in_one_row_build():
    assert isinstance(diff_pair(params(units=2, rows=1)), Cell)


# netlist
@pytest.mark.parametrize("changes", [
    dict(),
    dict(units=4, rows=1, dummies=2),
    dict(units=4, rows=2, sources="separate", w=3.0),
    dict(device="sg13_hv_nmos", l=0.45, w_a=5.0),
])
def test_netlist_matches_the_parameters(changes):
    pair = params(**changes)
    ports, instances = views.parse_subcircuit(diff_pair(pair).spice)
    sides = {"A": [], "B": [], "D": []}
    for instance in instances:
        sides[side_of(instance)].append(instance)
        values = dict(instance.params)
        assert instance.model == pair.device
        assert values["ng"] == "1"
        assert microns(values["l"]) == pytest.approx(pair.l)

    w_a = pair.w if pair.w_a is None else pair.w_a
    assert len(sides["A"]) == pair.units
    assert len(sides["B"]) == pair.units
    assert sum(microns(dict(i.params)["w"]) for i in sides["A"]) == pytest.approx(pair.units * w_a)
    assert sum(microns(dict(i.params)["w"]) for i in sides["B"]) == pytest.approx(pair.units * pair.w)
    assert len(sides["D"]) == 2 * pair.dummies * pair.rows
    for dummy in sides["D"]:
        assert dummy.nets == ("b", "b", "b", "b")


def test_w_a_changes_side_a_only():
    plain = views.parse_subcircuit(diff_pair(params(units=4)).spice)[1]
    wide = views.parse_subcircuit(diff_pair(params(units=4, w_a=5.0)).spice)[1]
    assert [i for i in wide if side_of(i) != "A"] == [i for i in plain if side_of(i) != "A"]
    assert {dict(i.params)["w"] for i in wide if side_of(i) == "A"} == {"5u"}
    assert {dict(i.params)["w"] for i in plain if side_of(i) == "A"} == {"4u"}


def test_separate_sources():
    ports, instances = views.parse_subcircuit(diff_pair(params(sources="separate", w=3.0)).spice)
    assert ports == ["da", "db", "ga", "gb", "sa", "sb", "b"]
    for instance in instances:
        if side_of(instance) == "A":
            assert instance.nets == ("da", "ga", "sa", "b")
        elif side_of(instance) == "B":
            assert instance.nets == ("db", "gb", "sb", "b")


def test_shared_source():
    ports, instances = views.parse_subcircuit(diff_pair(params()).spice)
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    for instance in instances:
        if side_of(instance) == "A":
            assert instance.nets == ("da", "ga", "s", "b")
        elif side_of(instance) == "B":
            assert instance.nets == ("db", "gb", "s", "b")


# symbol
@pytest.mark.parametrize("sources", ["shared", "separate"])
def test_symbol_pins_follow_the_subcircuit(sources):
    pair = params(sources=sources, w=3.0)
    cell = diff_pair(pair)
    ports, _instances = views.parse_subcircuit(cell.spice)
    assert views.symbol_pins(cell.symbol) == ports == list(pair.ports)
    assert GENERATOR in cell.spice.splitlines()[0]
    assert GENERATOR in cell.symbol.splitlines()[0]


# layout port labels
def top_labels(cell):
    labels = []
    for name in LABEL_LAYERS:
        for shape in cell.top.shapes(kit.layer(cell.layout, name)).each():
            if shape.is_text():
                labels.append(shape.text_string)
    return labels


@pytest.mark.parametrize("changes", [dict(), dict(sources="separate", w=3.0, units=4, rows=1)])
def test_every_port_is_labelled_in_the_top_cell(changes):
    pair = params(**changes)
    cell = diff_pair(pair)
    assert isinstance(cell.top, db.Cell)
    assert sorted(top_labels(cell)) == sorted(pair.ports)
    assert cell.port_names() == list(pair.ports)


# kit lookup
def test_unknown_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "nokit" / "libs.tech" / "klayout").mkdir(parents=True)
    with pytest.raises(kit.KitError) as error:
        kit.kit_root("nokit")
    assert "'nokit'" in str(error.value)


def test_empty_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.kit_root()
    assert str(tmp_path) in str(error.value)


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError) as error:
        kit.kit_root()
    assert "PDK_ROOT" in str(error.value)


def test_installed_kit_is_found():
    assert (kit.kit_root() / "libs.tech" / "klayout").is_dir()


# explicit placements
@pytest.mark.parametrize("patterns, limit", [
    (["ABBA"], "rows = 2"),
    (["ABXA", "BAAB"], "other than A and B"),
    (["", "ABBA"], "other than A and B"),
    (["AAAB", "ABBA"], "units = 2"),
    (["ABBA", "BAAB", "ABBA"], "rows = 2"),
])
def test_drawn_patterns_are_checked(patterns, limit):
    with pytest.raises(ValueError) as error:
        draw_pair(params(units=2, rows=2), patterns)
    assert str(error.value).startswith("patterns:")
    assert limit in str(error.value)


def test_netlist_follows_an_explicit_placement():
    pair = params(units=2, rows=2, w_a=5.0)
    drawn = [instance.name[1] for instance in netlist(pair, ["AABB", "BABA"])]
    assert "".join(drawn) == "DAABBDDBABAD"
