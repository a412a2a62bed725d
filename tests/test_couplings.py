import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from luzprim import catalog, cli, couplings, kit
from luzprim.couplings import Comparison, CouplingError, Twin

CASES = Path(__file__).parent / "cases" / "couplings"


def read(name):
    return couplings.read_netlist(CASES / name)


def between(netlist, first, second):
    return netlist.capacitance[frozenset((first, second))]


def by_twin(comparisons):
    return {comparison.twin.name: comparison for comparison in comparisons}


# netlist reader
def test_shared_pair_gives_ports_and_summed_couplings():
    netlist = read("shared_good.spice")
    assert netlist.name == "shared_good"
    assert netlist.ports == ("da", "db", "ga", "gb", "s", "b")
    assert between(netlist, "da", "ga") == pytest.approx(1.25)
    assert between(netlist, "ga", "da") == pytest.approx(1.25)
    assert between(netlist, "s", "0") == pytest.approx(0.2)
    assert between(netlist, "b", "untied_substrate") == pytest.approx(0.42)
    assert len(netlist.capacitance) == 17


def test_separate_pair_gives_its_ports():
    netlist = read("separate_good.spice")
    assert netlist.ports == ("da", "db", "ga", "gb", "sa", "sb", "b")
    assert between(netlist, "sa", "sb") == pytest.approx(14.5)


def test_suffixes_comments_and_continuations():
    netlist = read("suffixes.spice")
    assert netlist.name == "suffixes"
    assert between(netlist, "da", "gb") == pytest.approx(0.40363)
    assert between(netlist, "db", "ga") == pytest.approx(1200)
    assert between(netlist, "da", "ga") == pytest.approx(0.45)
    assert between(netlist, "db", "gb") == pytest.approx(0.45)
    assert between(netlist, "db", "b") == pytest.approx(2.0)
    assert between(netlist, "da", "s") == pytest.approx(0.5)
    assert between(netlist, "db", "s") == pytest.approx(0.5)


@pytest.mark.parametrize("text, value", [
    ("1.9014e-15", 1.9014e-15),
    ("0.30363f", 0.30363e-15),
    ("1.2p", 1.2e-12),
    ("3MEG", 3e6),
    ("2m", 2e-3),
    ("4k", 4e3),
    ("5u", 5e-6),
    ("6n", 6e-9),
    (".5", 0.5),
    ("7", 7.0),
])
def test_spice_numbers(text, value):
    assert couplings.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2x", "1.2pF", "1e", "nan", "inf", "1,2f", "1e400"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(CouplingError):
        couplings.farads(text)


@pytest.mark.parametrize("case, words", [
    ("absent.spice", "cannot read the netlist"),
    ("garbled_value.spice", "line 2: capacitor Cw0: '1.2x' is not a number"),
    ("negative_value.spice", "line 3: capacitor Cw1 is negative"),
    ("infinite_value.spice", "line 2: capacitor Cw0: '1e400' is not finite"),
    ("unknown_line.spice", "line 3: cannot classify 'L0 da ga 1n'"),
    ("no_ends.spice", "no complete .subckt"),
    ("no_subckt.spice", "no complete .subckt"),
    ("outside.spice", "line 1: Cw0 lies outside the .subckt"),
    ("second_subckt.spice", "line 4: a second .subckt"),
    ("wrong_ends.spice", "line 3: '.ends other' does not close .subckt wrong_ends"),
    ("short_capacitor.spice", "line 2: capacitor Cw0 needs two nets and a value"),
    ("long_capacitor.spice", "line 2: capacitor Cw0 needs two nets and a value"),
    ("self_capacitor.spice", "line 2: capacitor Cw0 has both ends on da"),
    ("stray_continuation.spice", "line 3: a continuation with nothing to continue"),
    ("no_capacitors.spice", "holds no capacitor"),
])
def test_garbled_netlist_is_refused(case, words):
    with pytest.raises(CouplingError) as error:
        read(case)
    assert words in str(error.value)
    assert isinstance(error.value, ValueError)


def test_undecodable_file_is_refused(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(CouplingError, match="cannot read"):
        couplings.read_netlist(path)


def test_folder_is_refused():
    with pytest.raises(CouplingError, match="cannot read"):
        couplings.read_netlist(CASES)


# twins
def test_twins_of_each_source_form():
    shared = {twin.name: twin for twin in couplings.twins("shared")}
    separate = {twin.name: twin for twin in couplings.twins("separate")}
    assert list(shared) == list(separate) == [
        "drain to other gate", "drain to own gate", "drain to body",
        "drain to source", "gate to body", "gate to source"]
    assert shared["drain to other gate"] == Twin("drain to other gate", ("da", "gb"), ("db", "ga"))
    assert shared["drain to source"].side_a == ("da", "s")
    assert shared["gate to source"].side_b == ("gb", "s")
    assert separate["drain to source"] == Twin("drain to source", ("da", "sa"), ("db", "sb"))
    assert separate["gate to source"] == Twin("gate to source", ("ga", "sa"), ("gb", "sb"))


def test_unknown_source_form_is_refused():
    with pytest.raises(CouplingError, match="neither"):
        couplings.twins("split")


def test_good_shared_pair_agrees():
    comparisons = by_twin(couplings.compare(read("shared_good.spice"), "shared"))
    assert all(comparison.agrees for comparison in comparisons.values())
    own = comparisons["drain to own gate"]
    assert (own.side_a, own.side_b) == (pytest.approx(1.25), pytest.approx(1.2))
    assert own.ratio == pytest.approx(1.25 / 1.2)
    source = comparisons["gate to source"]
    assert (source.side_a, source.side_b) == (pytest.approx(0.31), pytest.approx(0.30))


def test_good_separate_pair_agrees():
    comparisons = by_twin(couplings.compare(read("separate_good.spice"), "separate"))
    assert all(comparison.agrees for comparison in comparisons.values())
    source = comparisons["drain to source"]
    assert (source.side_a, source.side_b) == (pytest.approx(12.0), pytest.approx(12.5))


def test_missing_side_counts_as_zero():
    comparisons = by_twin(couplings.compare(read("lopsided.spice"), "shared"))
    cross = comparisons["drain to other gate"]
    assert (cross.side_a, cross.side_b) == (pytest.approx(0.5), 0.0)
    assert math.isinf(cross.ratio)
    assert not cross.agrees
    assert [name for name, comparison in comparisons.items() if not comparison.agrees] == ["drain to other gate"]


def test_twin_net_that_is_not_a_port_is_refused():
    with pytest.raises(CouplingError, match="names 'b', which is not a port"):
        couplings.compare(read("no_body_port.spice"), "shared")


def test_wrong_source_form_is_refused():
    with pytest.raises(CouplingError, match="names 'sa', which is not a port"):
        couplings.compare(read("shared_good.spice"), "separate")


def test_netlist_without_capacitors_cannot_count_zeros():
    empty = couplings.Netlist("empty", ("da", "db", "ga", "gb", "s", "b"), {})
    with pytest.raises(CouplingError, match="holds no capacitor"):
        couplings.compare(empty, "shared")


# agreement rule, just inside and just past each limit, in both orders
@pytest.mark.parametrize("smaller, larger, agrees", [
    (10.0, 11.0, True),       # 10 % of 10 fF
    (10.0, 11.01, False),
    (1.0, 1.3, True),         # the 0.3 fF floor
    (1.0, 1.31, False),
    (2.0, 2.3, True),         # the floor wins below 3 fF
    (0.0, 0.3, True),
    (0.0, 0.31, False),
    (0.0, 0.0, True),
])
def test_agreement_limits(smaller, larger, agrees):
    assert couplings.agree(smaller, larger) is agrees
    assert couplings.agree(larger, smaller) is agrees


def test_ratio_is_larger_over_smaller_in_either_order():
    assert couplings.ratio(2.0, 3.0) == pytest.approx(1.5)
    assert couplings.ratio(3.0, 2.0) == pytest.approx(1.5)
    assert math.isinf(couplings.ratio(0.0, 0.2))
    assert math.isinf(couplings.ratio(0.2, 0.0))
    assert couplings.ratio(0.0, 0.0) == 1.0


@pytest.mark.parametrize("figure", [-0.1, math.nan, math.inf, "1f", None, True])
def test_bad_figures_are_refused(figure):
    with pytest.raises(CouplingError):
        couplings.agree(figure, 1.0)
    with pytest.raises(CouplingError):
        couplings.ratio(1.0, figure)


# worst ratio
def comparison(name, side_a, side_b):
    return Comparison(Twin(name, ("da", "gb"), ("db", "ga")), side_a, side_b,
                      couplings.ratio(side_a, side_b), couplings.agree(side_a, side_b))


def test_worst_ratio_first_or_last():
    worst_first = [("one", [comparison("x", 3.0, 1.0), comparison("y", 1.0, 1.1)]),
                   ("two", [comparison("z", 1.0, 1.2)])]
    worst_last = [("one", [comparison("x", 1.0, 1.1)]),
                  ("two", [comparison("y", 1.0, 1.2), comparison("z", 1.0, 3.0)])]
    assert couplings.worst(worst_first)[0] == "one"
    assert couplings.worst(worst_first)[1].twin.name == "x"
    assert couplings.worst(worst_last)[0] == "two"
    assert couplings.worst(worst_last)[1].twin.name == "z"


def test_infinite_ratio_is_the_worst():
    results = [("one", [comparison("x", 1.0, 5.0)]), ("two", [comparison("y", 0.0, 0.2)])]
    assert couplings.worst(results)[1].twin.name == "y"


def test_nothing_to_rank_is_refused():
    with pytest.raises(CouplingError):
        couplings.worst([("one", [])])


# Markdown report
def results_of(*cases):
    return [(netlist.name, couplings.compare(netlist, form))
            for netlist, form in ((read(case), form) for case, form in cases)]


def test_report_names_generator_run_and_misses():
    results = results_of(("shared_good.spice", "shared"), ("lopsided.spice", "shared"))
    text = couplings.report(results, "signoff run of the primitives")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by luzprim.couplings")
    assert "python -m luzprim couplings" in lines[0]
    assert "signoff run of the primitives" in text
    rows = [line for line in lines if line.startswith("| shared_good") or line.startswith("| lopsided")]
    assert len(rows) == 12
    assert "| lopsided | drain to other gate (da-gb, db-ga) | 0.500 | 0.000 | inf | no |" in rows
    assert "| shared_good | drain to own gate (da-ga, db-gb) | 1.250 | 1.200 | 1.042 | yes |" in rows
    assert "The worst twin ratio is inf, drain to other gate in lopsided." in text
    misses = text.split("## Misses")[1]
    assert "1 twin does not agree." in misses
    assert "- lopsided, drain to other gate (da-gb, db-ga): 0.500 fF against 0.000 fF, ratio inf" in misses
    assert "no reason is known yet" in misses


def test_report_gives_the_reason_of_a_miss():
    results = results_of(("shared_good.spice", "shared"), ("lopsided.spice", "shared"))
    text = couplings.report(results, "trial", {"lopsided": "Side A is narrow on purpose."})
    misses = text.split("## Misses")[1]
    assert "ratio inf. Side A is narrow on purpose." in misses


def test_report_without_misses_says_so():
    text = couplings.report(results_of(("separate_good.spice", "separate")), "trial")
    assert "Every twin agrees." in text
    assert "| separate_good | drain to source (da-sa, db-sb) | 12.000 | 12.500 | 1.042 | yes |" in text


def test_report_needs_a_run_and_a_cell():
    results = results_of(("shared_good.spice", "shared"))
    with pytest.raises(CouplingError, match="run"):
        couplings.report(results, "  ")
    with pytest.raises(CouplingError, match="no cell"):
        couplings.report([], "trial")


# command line
@pytest.fixture
def pairs(monkeypatch):
    listed = (SimpleNamespace(name="shared_good", sources="shared"),
              SimpleNamespace(name="separate_good", sources="separate"),
              SimpleNamespace(name="lopsided", sources="shared"))
    monkeypatch.setattr(catalog, "DIFF_PAIRS", listed)
    return listed


def test_command_takes_every_catalog_pair(pairs, tmp_path, capsys):
    output = tmp_path / "couplings.md"
    code = cli.main(["couplings", "--netlists", str(CASES), "--run", "trial", "--output", str(output)])
    assert code == 0
    text = output.read_text()
    for params in pairs:
        assert f"| {params.name} | gate to body" in text
    assert "1 twin does not agree." in text
    assert "The worst twin ratio is inf" in capsys.readouterr().out


def test_command_takes_named_cells(pairs, capsys):
    code = cli.main(["couplings", "--netlists", str(CASES), "--run", "trial", "separate_good"])
    assert code == 0
    printed = capsys.readouterr().out
    assert "| separate_good |" in printed
    assert "| shared_good |" not in printed


def test_command_fails_on_a_missing_netlist(pairs, tmp_path, capsys):
    for name in ("shared_good", "separate_good"):
        shutil.copy(CASES / f"{name}.spice", tmp_path)
    code = cli.main(["couplings", "--netlists", str(tmp_path), "--run", "trial"])
    assert code != 0
    assert "lopsided.spice" in capsys.readouterr().err


def test_command_fails_on_a_netlist_of_another_cell(pairs, tmp_path, capsys):
    shutil.copy(CASES / "separate_good.spice", tmp_path / "shared_good.spice")
    code = cli.main(["couplings", "--netlists", str(tmp_path), "--run", "trial", "shared_good"])
    assert code != 0
    assert "holds .subckt separate_good" in capsys.readouterr().err


def test_command_refuses_an_unknown_cell(pairs, capsys):
    code = cli.main(["couplings", "--netlists", str(CASES), "--run", "trial", "dp_nowhere"])
    assert code != 0
    assert "dp_nowhere" in capsys.readouterr().err


def test_command_needs_a_run(pairs):
    with pytest.raises(SystemExit) as error:
        cli.main(["couplings", "--netlists", str(CASES)])
    assert error.value.code != 0


# hand calculation
class MagicError(Exception):
    pass


def magic_extract(gds, cell, scratch):
    """Flat SPICE netlist of a cell, extracted with the commands and rc file that signoff uses."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagicError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"no magicrc at {rcfile}")

    script = scratch / "extract.tcl"
    script.write_text(f"""crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
""")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=300)
    netlist = scratch / f"{cell}.spice"
    report = f"exit {result.returncode}\n{result.stdout}{result.stderr}"
    if result.returncode != 0 or "SCRIPT FINISHED" not in result.stdout or not netlist.is_file():
        raise MagicError(f"magic did not extract {cell}\n{report}")
    return netlist


def test_plate_coupling_matches_the_documented_area_capacitance(tmp_path):
    # SG13G2 Process Specification Rev. 1.2, section 2.17 Parasitic Capacitances,
    # gives CAMET2/3 (Metal2 to Metal3 area capacitance) as 68 aF/um2, 54 to 82.
    # Two 100 um square plates with coinciding edges overlap by 10 000 um2, so
    # C = 10 000 um2 x 68 aF/um2 = 680 fF, and with no overhang there is no fringe.
    side_um = 100
    expected_ff = side_um * side_um * 68 / 1000

    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("plates")
    plate = db.Box(0, 0, round(side_um / kit.DBU), round(side_um / kit.DBU))
    for metal, net in (("Metal2", "lower"), ("Metal3", "upper")):
        cell.shapes(kit.layer(layout, metal)).insert(plate)
        cell.shapes(kit.layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(plate.center().to_v())))
    gds = tmp_path / "plates.gds"
    layout.write(str(gds))

    netlist = couplings.read_netlist(magic_extract(gds, "plates", tmp_path))
    measured_ff = between(netlist, "lower", "upper")
    assert measured_ff == pytest.approx(expected_ff, rel=0.35)
