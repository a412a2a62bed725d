import klayout.db as db
import pytest

from luzprim import kit, views
from luzprim.cell import Cell
from luzprim.primitives import mos_array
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
    (dict(w=37.01), "w", "37 um"),
    (dict(w_a=37.01), "w_a", "37 um"),
    (dict(device="sg13_hv_nmos", l=0.45, w=37.01), "w", "LU.b"),
    (dict(w=37.01, sources="separate"), "w", "LU.a"),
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
    dict(w=37.0, w_a=37.0),
    dict(w=37.0, l=10.0),
    dict(device="sg13_hv_nmos", w=37.0, l=10.0),
    dict(w=37.0, w_a=2.8, sources="separate"),
    dict(sources="shared"),
    dict(sources="separate"),
])
def test_inside_the_limits_builds(changes):
    assert isinstance(diff_pair(params(**changes)), Cell)


# pairs that the kit's deck flagged for LU.a when the bound counted only the tie row below
@pytest.mark.parametrize("changes, parameter", [
    (dict(w=20.0, l=10.0, units=2, rows=2, dummies=2, w_a=38.6, sources="separate"), "w_a"),
    (dict(w=38.6, l=10.0, units=48, rows=6, dummies=1, sources="separate"), "w"),
    (dict(w=38.6, l=10.0, units=4, rows=2), "w"),
    (dict(w=37.5, l=10.0, units=4, rows=2), "w"),
])
def test_latchup_cases_are_refused(changes, parameter):
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert "latch-up rule LU.a" in message
    assert "above 37 um" in message


def test_widest_unit_lies_within_the_rule_of_both_tie_rows():
    # the farthest point of a finger lies half of 0.7 + 37.0 + 2.3 um from both tie rows
    cell = diff_pair(params(w=37.0, l=10.0))
    layout = cell.layout
    ties = [shape.box for shape in cell.top.shapes(kit.layer(layout, "Activ")).each()]
    fingers = db.Region(cell.top.begin_shapes_rec(kit.layer(layout, "Activ")))
    fingers -= db.Region(ties)
    assert fingers.count() == 2 * 3     # dummy, pair and dummy islands in each row
    for finger in fingers.each():
        box = finger.bbox()
        gap_above = min(tie.bottom - box.top for tie in ties if tie.bottom >= box.top)
        gap_below = min(box.bottom - tie.top for tie in ties if tie.top <= box.bottom)
        assert (gap_below, gap_above) == (700, 2300)
        assert (gap_below + box.height() + gap_above) / 2 <= kit.RULES["LU.a"]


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


# side symmetry of bars and tracks
SWAP = str.maketrans("ab", "ba")


def swapped(nets):
    return [net.translate(SWAP) for net in nets]


def bars_and_tracks(cell):
    """Left bars from the array outward, right bars likewise, and each row's tracks bottom to top."""
    layout, top = cell.layout, cell.top
    names = {}
    for shape in top.shapes(kit.layer(layout, "Metal3.text")).each():
        names[shape.text_pos.x] = shape.text_string
    middle = top.bbox().center().x
    bars = [shape.box for shape in top.shapes(kit.layer(layout, "Metal3")).each()
            if shape.box.width() == mos_array.BAR_WIDTH]
    tracks = [shape.box for shape in top.shapes(kit.layer(layout, "Metal2")).each()
              if shape.box.width() > middle]
    left_to_net = {box.left: names[box.center().x] for box in bars if box.center().x in names}
    right_to_net = {track.right: left_to_net[track.left] for track in tracks}
    left = [names[box.center().x] for box in sorted(bars, key=lambda box: -box.left) if box.right < middle]
    right = [right_to_net[box.right] for box in sorted(bars, key=lambda box: box.left) if box.left > middle]
    return left, right, tracks, left_to_net


@pytest.mark.parametrize("sources", ["shared", "separate"])
def test_bar_order_is_mirror_symmetric(sources):
    pair = params(sources=sources, w=4.0, units=4, rows=2)
    left, right, _tracks, _nets = bars_and_tracks(diff_pair(pair))
    expected = ["ga", "da", "s", "db", "gb"] if sources == "shared" else ["ga", "da", "sa", "sb", "db", "gb"]
    assert left == expected
    assert right == expected[::-1]
    assert swapped(left[::-1]) == left


@pytest.mark.parametrize("sources", ["shared", "separate"])
@pytest.mark.parametrize("rows", [2, 4])
def test_even_rows_balance_the_track_order(sources, rows):
    pair = params(sources=sources, w=4.0, units=2 * rows, rows=rows)
    _left, _right, tracks, nets = bars_and_tracks(diff_pair(pair))
    per_row = len(pair.sd_nets) + len(pair.gate_nets)
    order = [nets[track.left] for track in sorted(tracks, key=lambda track: track.bottom)]
    assert len(order) == per_row * rows
    row_orders = [order[number * per_row:(number + 1) * per_row] for number in range(rows)]
    for row_order in row_orders:
        sd = row_order[:len(pair.sd_nets)]
        assert swapped(sd[::-1]) == sd
    # every row of one order has a twin row of the swapped order
    assert sorted(map(tuple, row_orders)) == sorted(tuple(swapped(row)) for row in row_orders)


def test_odd_rows_cannot_balance_the_track_order():
    pair = params(w=4.0, units=6, rows=3)
    _left, _right, tracks, nets = bars_and_tracks(diff_pair(pair))
    order = [nets[track.left] for track in sorted(tracks, key=lambda track: track.bottom)]
    lowest = [order[number * 5] for number in range(3)]
    assert lowest.count("da") != lowest.count("db")


# diffusion islands
@pytest.mark.parametrize("changes, pattern, expected", [
    (dict(), "ABBA", [("ABBA", ["da", "s", "db", "s", "da"])]),
    (dict(), "BAAB", [("BAAB", ["db", "s", "da", "s", "db"])]),
    (dict(sources="separate", w=3.0), "ABBA", [("A", ["sa", "da"]), ("BB", ["sb", "db", "sb"]), ("A", ["da", "sa"])]),
    (dict(w_a=5.0), "ABBA", [("A", ["s", "da"]), ("BB", ["s", "db", "s"]), ("A", ["da", "s"])]),
    (dict(sources="separate", w=3.0), "ABBAAB", [("A", ["sa", "da"]), ("BB", ["sb", "db", "sb"]),
                                                ("AA", ["sa", "da", "sa"]), ("B", ["sb", "db"])]),
    (dict(), "AABB", [("AABB", ["s", "da", "s", "db", "s"])]),
])
def test_islands_share_only_a_common_net(changes, pattern, expected):
    found = mos_array.islands(pattern, params(**changes).fingers())
    assert [("".join(keys), stripes) for keys, stripes in found] == expected
