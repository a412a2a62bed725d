import os
import re
import shutil
import subprocess
import tomllib
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.centroid import CentroidError, balance, body_centroids
from luzprim.primitives.resistor_array import (ResistorArrayParams, UNIT_SPACE, default_pattern, draw_array,
                                               resistor_array)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BASE = dict(name="res", w=1.0, l=3.05, units=2, resistors=2)

# the catalog's arrays, and one on a rail of its own
SENSE = next(unit for unit in catalog.RESISTORS if unit.name == "res_lna_sense")
# a sense pair of fixed size for the hand calculation, apart from the sizing's choice
HAND = ResistorArrayParams("res_hand", w=1.0, l=3.05, units=2, resistors=2, connection="series", dummies=1)
CELLS = catalog.RESISTORS + (
    ResistorArrayParams("res_rail_single", w=0.5, l=0.5, units=3, resistors=1, dummy_net="vdd"),
)


def params(**changes):
    return ResistorArrayParams(**{**BASE, **changes})


def ends(unit):
    return [(f"{letter.lower()}1", f"{letter.lower()}2") for letter in unit.letters]


# just past each limit
@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(w=0.49), "w", "kit minimum of 0.5 um"),
    (dict(l=0.49), "l", "kit minimum of 0.5 um"),
    (dict(w=1.005), "w", "0.01 um"),
    (dict(l=3.055), "l", "0.01 um"),
    (dict(w=None), "w", "size in um"),
    (dict(l="3.05"), "l", "size in um"),
    (dict(l=36.25), "l", "LU.b"),
    (dict(units=0), "units", "limit of 1"),
    (dict(units=-2), "units", "limit of 1"),
    (dict(units=2.0), "units", "whole number"),
    (dict(units="2"), "units", "whole number"),
    (dict(resistors=True), "resistors", "whole number"),
    (dict(resistors=0), "resistors", "limit of 1"),
    (dict(resistors=27), "resistors", "limit of 26"),
    (dict(dummies=0), "dummies", "limit of 1"),
    (dict(dummies=1.5), "dummies", "whole number"),
    (dict(connection="serial"), "connection", "'series' nor 'parallel'"),
    (dict(units=1), "units", "odd count"),
    (dict(units=3), "units", "odd count"),
    (dict(units=1, resistors=3), "units", "odd count"),
    (dict(pattern="ABAB"), "pattern", "off the row's centre"),
    (dict(pattern="AABB"), "pattern", "off the row's centre"),
    (dict(pattern="ABBAABAB", units=4), "pattern", "off the row's centre"),
    (dict(pattern="ABBX"), "pattern", "other than the letters AB"),
    (dict(pattern="ABBAA"), "pattern", "A 3"),
    (dict(pattern="ABA"), "pattern", "B 1"),
    (dict(pattern=["A", "B", "B", "A"]), "pattern", "not a string"),
    (dict(dummy_net="a1"), "dummy_net", "end of a resistor"),
    (dict(dummy_net="b2"), "dummy_net", "end of a resistor"),
    (dict(dummy_net="a_1"), "dummy_net", "joint"),
    (dict(dummy_net="Vdd"), "dummy_net", "lower-case"),
    (dict(dummy_net=""), "dummy_net", "lower-case"),
    (dict(name="res sense"), "name", "lower-case"),
])
def test_past_a_limit_is_refused(changes, parameter, limit):
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert limit in message


# just inside each limit
@pytest.mark.parametrize("changes", [
    dict(w=0.5, l=0.5),
    dict(l=36.24),
    dict(units=1, resistors=1),
    dict(units=3, resistors=1),
    dict(resistors=26),
    dict(units=3, resistors=3, pattern="ABCCABBCA"),
    dict(units=4, pattern="ABBABAAB"),
    dict(pattern="BAAB"),
    dict(dummies=1),
    dict(dummies=2),
    dict(connection="parallel"),
    dict(dummy_net="vdd"),
    dict(dummy_net="c_1"),
    dict(w=1.01, l=3.06),
])
def test_inside_the_limits_builds(changes):
    assert isinstance(resistor_array(params(**changes)), Cell)


def test_longest_unit_depends_on_the_tracks():
    # ABBA by hand: the four ends below share one track level and the two joins above
    # nest in two. The tie rows then stand l + 2 * (0.43 head + 0.5 to the first track
    # + 0.2 half a track + 0.4 to the tie) + 0.7 for the extra level = l + 3.76 um apart,
    # and half of that may reach 20 um, so l = 36.24 um at most.
    assert params().l_limit() == 36240
    # ABBAABBA needs two levels at each end, one more than ABBA
    assert params(units=4).l_limit() == 36240 - 700
    with pytest.raises(ValueError, match="^l:.*LU.b"):
        params(units=4, l=35.55)
    assert params(units=4, l=35.54).l_limit() == 35540


# placement
@pytest.mark.parametrize("resistors, units, expected", [
    (2, 2, "ABBA"),
    (2, 4, "ABBAABBA"),
    (2, 6, "ABBAABBAABBA"),
    (4, 2, "ABCDDCBA"),
    (3, 2, "ABCCBA"),
    (1, 3, "AAA"),
])
def test_default_patterns(resistors, units, expected):
    assert default_pattern(resistors, units) == expected
    assert params(resistors=resistors, units=units).row() == expected


# netlist
@pytest.mark.parametrize("unit", CELLS, ids=lambda unit: unit.name)
def test_netlist_counts(unit):
    ports, instances = views.parse_subcircuit(resistor_array(unit).spice)
    assert ports == [end for pair in ends(unit) for end in pair] + \
        ([unit.dummy_net] if unit.dummy_net != "b" else []) + ["b"]
    for instance in instances:
        values = dict(instance.params)
        assert instance.model == "rppd"
        assert (values["w"], values["l"], values["b"], values["m"]) == (f"{unit.w:g}u", f"{unit.l:g}u", "0", "1")
        assert instance.nets[2] == "b"

    for letter, (first, last) in zip(unit.letters, ends(unit)):
        own = [instance.nets[:2] for instance in instances if instance.name.startswith(f"R{letter}")]
        assert len(own) == unit.units
        if unit.connection == "parallel" or unit.units == 1:
            assert all(sorted(nets) == sorted((first, last)) for nets in own)
            continue
        # series: a single path from the first end to the last
        degree = {}
        for nets in own:
            assert nets[0] != nets[1]
            for net in nets:
                degree[net] = degree.get(net, 0) + 1
        assert degree.pop(first) == 1 and degree.pop(last) == 1
        assert sorted(degree.values()) == [2] * (unit.units - 1)

    dummies = [instance for instance in instances if instance.name.startswith("dummy")]
    assert len(dummies) == 2 * unit.dummies
    assert all(instance.nets == (unit.dummy_net, unit.dummy_net, "b") for instance in dummies)
    assert len(instances) == unit.resistors * unit.units + 2 * unit.dummies


@pytest.mark.parametrize("unit", CELLS, ids=lambda unit: unit.name)
def test_symbol_pins_in_port_order(unit):
    cell = resistor_array(unit)
    ports, _instances = views.parse_subcircuit(cell.spice)
    assert views.symbol_pins(cell.symbol) == ports == list(unit.ports)


# layout
@pytest.mark.parametrize("unit", CELLS, ids=lambda unit: unit.name)
def test_every_port_is_labelled_on_metal(unit):
    cell = resistor_array(unit)
    labels = []
    for metal in ("Metal1", "Metal2"):
        region = db.Region(cell.top.shapes(kit.layer(cell.layout, metal)))
        for text in cell.top.shapes(kit.layer(cell.layout, f"{metal}.text")).each():
            point = text.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not region.interacting(probe).is_empty(), (metal, text.text_string)
            labels.append(text.text_string)
    assert sorted(labels) == sorted(unit.ports)


@pytest.mark.parametrize("unit", CELLS, ids=lambda unit: unit.name)
def test_resistors_share_one_centroid(tmp_path, unit):
    path = resistor_array(unit).write(tmp_path)[0]
    firsts = [first for first, _last in ends(unit)]
    centroids = body_centroids(path, nets=firsts)
    assert [centroids[net].gates for net in firsts] == [unit.units] * unit.resistors
    for first, second in combinations(firsts, 2):
        result = balance({first: centroids[first], second: centroids[second]}, tolerance_nm=5)
        assert result.within, (first, second, result)


@pytest.mark.parametrize("unit", CELLS, ids=lambda unit: unit.name)
def test_dummy_counts(tmp_path, unit):
    path = resistor_array(unit).write(tmp_path)[0]
    rail = body_centroids(path, nets=(unit.dummy_net,))[unit.dummy_net]
    assert rail.gates == 2 * unit.dummies
    # the dummies sit at both row ends, so they share the resistors' centroid too
    first = body_centroids(path, nets=("a1",))["a1"]
    assert balance({"a1": first, "rail": rail}, tolerance_nm=5).within
    if unit.dummy_net != "b":
        with pytest.raises(CentroidError, match="no resistor body"):
            body_centroids(path, nets=("b",))


@pytest.mark.parametrize("reverse, sign", [(False, 1), (True, -1)])
def test_unbalanced_case(tmp_path, reverse, sign):
    case = tomllib.loads((CASES / "unbalanced_resistors.toml").read_text())
    pattern = case["pattern"][::-1] if reverse else case["pattern"]
    unit = ResistorArrayParams(**case["params"])
    with pytest.raises(ValueError, match="^pattern:"):
        ResistorArrayParams(**case["params"], pattern=pattern)
    layout, top, _ports = draw_array(unit, pattern)
    path = tmp_path / "unbalanced.gds"
    layout.write(str(path))
    centroids = body_centroids(path, nets=("a1", "b1"))
    result = balance(centroids, tolerance_nm=5)
    assert not result.within
    assert result.dx == pytest.approx(sign * 2 * (1000 + UNIT_SPACE))
    assert result.dy == pytest.approx(0)


def test_drawn_patterns_are_checked():
    with pytest.raises(ValueError, match="^pattern:.*other than"):
        draw_array(params(), "ABBC")
    with pytest.raises(ValueError, match="^pattern:.*B 1"):
        draw_array(params(), "AAB")


def test_trace_needs_its_labels(tmp_path):
    path = resistor_array(SENSE).write(tmp_path)[0]
    with pytest.raises(CentroidError, match="no label 'c1'"):
        body_centroids(path, nets=("a1", "c1"))
    with pytest.raises(CentroidError, match="short"):
        body_centroids(path, nets=("a1", "a2"))
    with pytest.raises(CentroidError, match="no such GDS"):
        body_centroids(tmp_path / "missing.gds")


# value
def test_value_against_hand_calculation():
    # a sense pair by hand: each unit is 3.05 um long and 1 um wide, which the kit's model
    # widens to 1.012 um, so 3.05 / 1.012 = 3.0138 squares at 260 ohm/sq give 783.60 ohm.
    # The two heads add 35 ohm um / 1 um each, 70 ohm, for 853.60 ohm a unit, and two units
    # in series make 1707.2 ohm. Counting the drawn squares alone, 260 * 6.1 = 1586 ohm.
    assert HAND.resistance("A") == pytest.approx(1707.2, rel=1e-4)
    assert HAND.resistance("B") == HAND.resistance("A")
    assert HAND.resistance("A", "bcs") == pytest.approx(2 * (234 * 3.05 / 1.012 + 70), rel=1e-6)
    assert HAND.resistance("A", "wcs") == pytest.approx(2 * (286 * 3.05 / 1.012 + 70), rel=1e-6)
    # at 85 C the body rises by 170 ppm/K and 0.4 ppm/K2 over 58 K, and the heads fall by 950 ppm/K
    hot = 2 * (783.60 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2) + 70 * (1 - 950e-6 * 58))
    assert HAND.resistance("A", "typ", 85) == pytest.approx(hot, rel=1e-4)
    parallel = params(connection="parallel")
    assert parallel.resistance("A") == pytest.approx(853.60 / 2, rel=1e-4)
    with pytest.raises(ValueError, match="^resistor:"):
        HAND.resistance("C")
    with pytest.raises(ValueError, match="^corner:"):
        SENSE.resistance("A", "ff")


def run(command, cwd=ROOT, **options):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120, **options)
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def test_value_against_extracted_simulation():
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    # the sense pair under a name of its own, drawn into the build folder
    unit = ResistorArrayParams("res_test_sense", w=SENSE.w, l=SENSE.l, units=SENSE.units,
                               resistors=SENSE.resistors, connection=SENSE.connection, dummies=SENSE.dummies)
    folder = ROOT / "build" / "test-extract" / "res"
    if folder.exists():
        shutil.rmtree(folder)
    resistor_array(unit).write(folder, folder)
    relative = folder.relative_to(ROOT)
    config = folder / "res.toml"
    config.write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
        f'[library]\ncells = ["{unit.name}"]\n'
        f'layout = "{relative}/{{cell}}.gds"\nschematic = "{relative}/{{cell}}.spice"\n')
    extracted = ROOT / "build" / "extracted" / f"{unit.name}.spice"
    extracted.unlink(missing_ok=True)
    run(["signoff", "extract", str(config.relative_to(ROOT)), unit.name])
    assert extracted.is_file(), f"signoff extract wrote no {extracted}"

    # 1 V across A and 0.5 V across B, each resistor's other end and the body grounded
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "value.spice"
    deck.write_text(
        "* res_test_sense at one point\n"
        ".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
        f".include {extracted}\n"
        f"X1 a1 0 b1 0 0 {unit.name}\n"
        "VA a1 0 1\nVB b1 0 0.5\n"
        ".control\nset num_threads=1\nop\n"
        "let ra = 1 / -i(VA)\nlet rb = 0.5 / -i(VB)\nprint ra rb\n.endc\n.end\n")
    output = run(["ngspice", "-b", deck.name], cwd=folder, env={**os.environ, "PDK": kit.KIT})
    values = dict(re.findall(r"^(r[ab]) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    assert sorted(values) == ["ra", "rb"], f"no resistances ra and rb in the ngspice output:\n{output}"
    simulated = [float(values["ra"]), float(values["rb"])]
    reported = unit.resistance("A")
    for value in simulated:
        difference = (value - reported) / reported
        print(f"res_test_sense: reported {reported:.2f} ohm, simulated {value:.2f} ohm, "
              f"difference {100 * difference:+.3f} %")
        assert abs(difference) < 0.10
