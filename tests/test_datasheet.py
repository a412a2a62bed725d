import csv
import math
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from luzprim import datasheet
from luzprim.cli import main
from luzprim.ngspice import run as simulate
from luzprim.sizing.ptat import BOLTZMANN, CHARGE
from test_lna import deck

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"

sys.path.insert(0, str(CASES))
import render_lna_pages  # noqa: E402

SHEET = render_lna_pages.SHEET
LNA = datasheet.BLOCKS["lna"]


@pytest.fixture
def limits(monkeypatch):
    monkeypatch.chdir(CASES)
    return datasheet.read_limits("config.toml")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def statuses(judged):
    return {entry["row"]["name"]: entry["status"] for entry in judged}


def test_every_row_judged_at_its_corners(limits, run):
    corners, rows = limits
    judged, layout = datasheet.judge(rows, corners, datasheet.collect(run, SHEET))
    assert statuses(judged) == {"gain": "met", "flatness": "missed (stretch)", "offset": "met",
                                "cmrr": "missed (stretch)", "startup_cm": "met"}
    assert [row["name"] for row in layout] == ["area"]

    cells = {entry["row"]["name"]: entry["cells"] for entry in judged}
    assert cells["gain"] == {"tt": "23.4", "slow": "20"}
    spread = abs(statistics.mean([1.5, -1.2, 0.3])) + 3 * statistics.stdev([1.5, -1.2, 0.3])
    assert cells["offset"]["slow"] == f"{spread:.4g}"
    assert cells["cmrr"] == {"tt": "-0.4234 to 0.2"}


@pytest.mark.parametrize("text, status", [("19.999 1.7e7 0.3", "missed"), ("20 1.7e7 0.3", "met")])
def test_limit_is_inclusive_and_a_value_past_it_misses(limits, run, text, status):
    corners, rows = limits
    (run / "parameters" / "ac" / "run_1" / "ac_1.data").write_text(text + "\n")
    judged, _ = datasheet.judge(rows, corners, datasheet.collect(run, SHEET))
    assert statuses(judged)["gain"] == status
    assert statuses(judged)["flatness"] == "missed (stretch)"


@pytest.mark.parametrize("text, words", [
    ("23.4 abc 0.9", "not all numbers"),
    ("23.4 nan 0.9", "not all finite"),
    ("23.4 1.9e7", "holds 2 figures, not 3"),
    ("", "no figures"),
    ("$&gain_db $&bw_mhz $&flatness_db", "not all numbers"),
])
def test_garbled_figure_fails(run, text, words):
    (run / "parameters" / "ac" / "run_0" / "ac_0.data").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.collect(run, SHEET)


def test_missing_figure_file_fails(run):
    (run / "parameters" / "ac" / "run_0" / "ac_0.data").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.collect(run, SHEET)


def test_missing_corner_or_sample_fails(limits, run):
    corners, rows = limits
    shutil.rmtree(run / "parameters" / "ac" / "run_1")
    with pytest.raises(datasheet.DatasheetError, match="no ac.gain_db at slow"):
        datasheet.judge(rows, corners, datasheet.collect(run, SHEET))

    shutil.copytree(CASES / "run" / "parameters" / "ac", run / "parameters" / "ac", dirs_exist_ok=True)
    shutil.rmtree(run / "parameters" / "offset" / "run_1" / "run_2")
    with pytest.raises(datasheet.DatasheetError, match="2 samples, not 3"):
        datasheet.judge(rows, corners, datasheet.collect(run, SHEET))


def test_row_without_bench_fails(limits, run):
    corners, rows = limits
    rows = rows + [{"name": "psrr", "figure": "psrr.psrr_db", "min": 40, "about": "PSRR"}]
    with pytest.raises(datasheet.DatasheetError, match="no bench of the sheet makes psrr.psrr_db"):
        datasheet.judge(rows, corners, datasheet.collect(run, SHEET))


def test_corner_files_and_staging(limits, tmp_path):
    corners, _ = limits
    symbol = tmp_path / "lna.sym"
    symbol.write_text("K {type=subcircuit\nspice_sym_def=\"tcleval(.include [abs_sym_path lna.spice])\"\n}\n")
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna a b\n.ends lna\n")
    sheet = dict(SHEET, paths={"root": "..", "netlist": "work/netlist", "schematic": "work/xschem", "runs": "work/runs",
                               "templates": "work/templates"})
    folder = tmp_path / "sheets" / "corners"
    paths = datasheet.stage(sheet, tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol, folder)

    slow = (folder / "slow_mismatch.spice").read_text()
    assert ".lib cornerMOShv.lib mos_ss_mismatch\n.lib cornerRES.lib res_wcs_mismatch\n" in slow
    assert ".temp 85\n.param corner_vdd=3.0\n" in slow
    assert ".lib cornerCAP.lib cap_typ\n" in (folder / "tt.spice").read_text()
    assert "spice_sym_def" not in (tmp_path / "work" / "xschem" / "lna.sym").read_text()
    assert (tmp_path / "work" / "netlist" / "schematic" / "lna.spice").read_text() == netlist.read_text()
    assert paths["runs"].resolve() == (tmp_path / "work" / "runs").resolve()

    other = dict(sheet, default_conditions={"corner": {"enumerate": ["slow", "tt"]}})
    with pytest.raises(datasheet.DatasheetError, match="not those of the limits"):
        datasheet.stage(other, tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol, folder)
    with pytest.raises(datasheet.DatasheetError, match="no path 'runs'"):
        datasheet.stage(SHEET | {"paths": {"root": "..", "netlist": "n", "schematic": "s", "templates": "t"}},
                        tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol, folder)


@pytest.mark.parametrize("corner, words", [
    ({"name": "hot", "process": "tt", "vdd": 3.3, "temp": 125, "hbt": "wcs"}, "hbt not supported"),
    ({"name": "odd", "process": "sss", "vdd": 3.3, "temp": 27}, "process 'sss'"),
    ({"name": "odd", "process": "ss", "vdd": 3.3, "temp": 27, "res": "high"}, "res 'high'"),
])
def test_unsupported_corner_fails(tmp_path, corner, words):
    fields = "\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in corner.items())
    (tmp_path / "limits.toml").write_text(f"[[corner]]\n{fields}\n\n[[spec]]\nname = \"gain\"\n")
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_limits(tmp_path / "limits.toml")


def test_page_names_its_run_and_escapes_bars(limits, run):
    corners, rows = limits
    judged, layout = datasheet.judge(rows, corners, datasheet.collect(run, SHEET))
    page = datasheet.render(LNA, judged, layout, corners, "config.toml", "datasheets/templates",
                            "make datasheet on 2026-12-20", "RUN_1")
    assert page.splitlines()[0].startswith("Generated by luzprim.datasheet")
    assert "make datasheet on 2026-12-20, CACE run RUN_1" in page
    assert "\\|mean\\| + 3 sigma" in page
    assert "layout bounding box" in page
    with pytest.raises(datasheet.DatasheetError, match="must be named"):
        datasheet.render(LNA, judged, layout, corners, "config.toml", "datasheets/templates", "  ", "RUN_1")


# The reference pages were written by render_lna_pages.py before the datasheet took a block's name.
@pytest.mark.parametrize("name", sorted(render_lna_pages.cases()))
def test_the_lna_page_renders_as_before(name):
    first, _, expected = (CASES / name).read_text().partition("\n")
    assert first == render_lna_pages.FIRST_LINE
    assert render_lna_pages.cases()[name] == expected


@pytest.mark.parametrize("code, error_log, words", [
    (1, "", "CACE exited 1"),
    (2, "ERROR Could not find dut netlist", "CACE logged errors"),
    (2, "", None),
])
def test_cace_exit_and_error_log(tmp_path, monkeypatch, code, error_log, words):
    def fake(command, **options):
        folder = tmp_path / "RUN_2026-12-20_22-00-00"
        folder.mkdir(parents=True)
        (folder / "error.log").write_text(error_log)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(datasheet.subprocess, "run", fake)
    if words is None:
        assert datasheet.run_cace("lna.yaml", tmp_path, 2).name == "RUN_2026-12-20_22-00-00"
    else:
        with pytest.raises(datasheet.DatasheetError, match=words):
            datasheet.run_cace("lna.yaml", tmp_path, 2)


# a block's name

PTAT_CASE = CASES / "ptat"
PTAT_LIMITS = ROOT / "signoff" / "ptat.limits.toml"


@pytest.fixture
def ptat_root(tmp_path):
    """A project root with the PTAT core's own sheet, templates and limits, and the case's stand-in views and
    configuration."""
    root = tmp_path / "project"
    shutil.copytree(PTAT_CASE, root)
    shutil.copyfile(PTAT_LIMITS, root / "signoff" / "ptat.limits.toml")
    (root / "datasheets").mkdir()
    shutil.copyfile(ROOT / "datasheets" / "ptat.yaml", root / "datasheets" / "ptat.yaml")
    shutil.copytree(ROOT / "datasheets" / "templates" / "ptat", root / "datasheets" / "templates" / "ptat")
    return root


def test_every_block_has_limits_and_plots_named_for_it():
    assert list(datasheet.BLOCKS) == ["lna", "ptat", "ring_oscillator", "frontend"]
    for name, block in datasheet.BLOCKS.items():
        assert (ROOT / block.limits).is_file()
        assert all(plot.name.startswith(f"{name}_") for plot in block.plots)
    ptat = datasheet.BLOCKS["ptat"]
    assert [(plot.name, plot.parameter) for plot in ptat.plots] == [("ptat_vptat", "temperature_sweep"),
                                                                    ("ptat_iout", "temperature_sweep")]
    assert ptat.corners == "datasheets/corners/ptat"


def test_the_lna_sheet_templates_and_corner_files_agree():
    block, sheet, corners, rows, templates = datasheet.load(ROOT, "lna")
    assert (block.sheet, block.config, block.page) == ("datasheets/lna.yaml", "signoff/lna.toml", "datasheets/lna.md")
    assert templates == "datasheets/templates"
    assert [corner["name"] for corner in corners] == datasheet.sheet_corners(sheet)
    assert any(row["name"] == "startup_cm" for row in rows)
    for corner in corners:
        for mismatch, suffix in ((False, ""), (True, "_mismatch")):
            committed = ROOT / "datasheets" / "corners" / f"{corner['name']}{suffix}.spice"
            assert committed.read_text() == datasheet.corner_deck(corner, mismatch)


@pytest.mark.parametrize("name", ["nokit_bandgap", "LNA", ""])
def test_unknown_block_fails(name):
    with pytest.raises(datasheet.DatasheetError, match="there is no datasheet for a block"):
        datasheet.load(ROOT, name)


def test_unknown_block_fails_on_the_command_line(capsys):
    assert main(["datasheet", "--block", "nokit_bandgap", "--run", "a test run"]) == 1
    assert "only for lna, ptat, ring_oscillator, frontend" in capsys.readouterr().err


def test_block_without_a_sheet_fails(ptat_root):
    (ptat_root / "datasheets" / "ptat.yaml").unlink()
    with pytest.raises(datasheet.DatasheetError, match="the block ptat has no sheet"):
        datasheet.load(ptat_root, "ptat")


@pytest.mark.parametrize("text, words", [
    ("name: ptat\nparameters: [dc\n", "cannot read the sheet"),
    ("", "not a mapping"),
    ("- name: ptat\n", "not a mapping"),
    ("name: lna\n", "named 'lna', not 'ptat'"),
    ("parameters: {}\n", "named None"),
    ("name: ptat\n", "parameters are not a mapping"),
    ("name: ptat\nparameters:\n  dc: 3\n", "parameters are not a mapping of tables"),
])
def test_garbled_sheet_fails(ptat_root, text, words):
    (ptat_root / "datasheets" / "ptat.yaml").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.load(ptat_root, "ptat")


@pytest.mark.parametrize("old, new, words", [
    ("  root: ..\n", "", "no path 'root'"),
    ("  templates: datasheets/templates/ptat\n", "", "no path 'templates'"),
    ("    enumerate: [tt, slow, fast,", "    enumerate: [slow, tt, fast,", "not those of the limits"),
    ("default_conditions:\n  corner:\n", "default_conditions:\n  corner: 3\n  other:\n", "no list of corners"),
    ("template: tempco.sch", "template: tempco_missing.sch", "cannot read its template"),
    ("        template: line.sch\n", "", "parameter line: its ngspice tool names no template"),
    ("variables: [iout_change_pct]", "variables: iout_change_pct", "parameter line: .* no list of variables"),
    ("    tool:\n      ngspice:\n        template: line.sch", "    tool:\n      ngspice: line.sch\n      other:\n"
     "        template: line.sch", "parameter line: its ngspice tool names no template"),
    ("        enumerate: [_mismatch]\n", "        enumerate: [\"\"]\n",
     "parameter mismatch: runs over mismatch samples on the plain corner files"),
    ("    enumerate: [\"\"]\n", "    enumerate: [_mismatch]\n",
     "parameter operating_point: runs at each corner on the mismatch twins of the corner files"),
    ("        enumerate: [_mismatch]\n", "        enumerate: [_mismatch, \"\"]\n",
     "the condition mismatch enumerates \\['_mismatch', ''\\], not one value"),
    ("        enumerate: [_mismatch]\n", "        enumerate: [_typical]\n",
     "parameter mismatch: the condition mismatch is '_typical'"),
    ("  mismatch:\n    description: Suffix of the corner file, _mismatch for a run over mismatch samples\n"
     "    display: Mismatch\n    enumerate: [\"\"]\n", "", "the condition mismatch has no value"),
    ("collate: iterations", "collate: corner", "parameter mismatch: collates 'corner'"),
])
def test_sheet_that_does_not_fit_its_block_fails(ptat_root, old, new, words):
    sheet = ptat_root / "datasheets" / "ptat.yaml"
    assert old in sheet.read_text()
    sheet.write_text(sheet.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.load(ptat_root, "ptat")


def test_sheet_in_undecodable_bytes_fails(ptat_root):
    (ptat_root / "datasheets" / "ptat.yaml").write_bytes(b"name: \xff\xfe ptat\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the sheet"):
        datasheet.load(ptat_root, "ptat")


def test_template_with_another_blocks_corner_files_fails(ptat_root):
    template = ptat_root / "datasheets" / "templates" / "ptat" / "line.sch"
    template.write_text(template.read_text().replace("/datasheets/corners/ptat/", "/datasheets/corners/"))
    with pytest.raises(datasheet.DatasheetError, match="line.sch does not include the corner files of ptat"):
        datasheet.load(ptat_root, "ptat")


def test_configuration_with_another_blocks_limits_fails(ptat_root):
    shutil.copyfile(ROOT / "signoff" / "lna.limits.toml", ptat_root / "signoff" / "lna.limits.toml")
    config = ptat_root / "signoff" / "ptat.toml"
    config.write_text(config.read_text().replace("signoff/ptat.limits.toml", "signoff/lna.limits.toml"))
    with pytest.raises(datasheet.DatasheetError, match="takes its corners from signoff/ptat.limits.toml"):
        datasheet.load(ptat_root, "ptat")


def test_plot_that_the_sheet_does_not_draw_fails(monkeypatch):
    lna = datasheet.BLOCKS["lna"]
    plots = lna.plots + (datasheet.Plot("lna_phase", "bode", "Phase", "Phase at every corner"),)
    monkeypatch.setitem(datasheet.BLOCKS, "lna", datasheet.Block(lna.name, lna.title, lna.summary, plots, lna.corners))
    with pytest.raises(datasheet.DatasheetError, match="plot lna_phase: the sheet's parameter bode draws no such plot"):
        datasheet.load(ROOT, "lna")


def test_second_block_corner_files_come_from_its_own_limits(ptat_root):
    block, sheet, corners, rows, templates, paths = datasheet.prepare(ptat_root, "ptat")
    assert templates == "datasheets/templates/ptat"
    own = tomllib.loads(PTAT_LIMITS.read_text())
    assert corners == own["corner"]
    assert [row["name"] for row in rows] == [row["name"] for row in own["spec"]]
    folder = ptat_root / "datasheets" / "corners" / "ptat"
    expected = [f"{corner['name']}{suffix}.spice" for corner in own["corner"] for suffix in ("", "_mismatch")]
    assert sorted(path.name for path in folder.iterdir()) == sorted(expected)
    for corner in own["corner"]:
        assert (folder / f"{corner['name']}.spice").read_text() == datasheet.corner_deck(corner)
        assert (folder / f"{corner['name']}_mismatch.spice").read_text() == datasheet.corner_deck(corner, True)
    assert not list((ptat_root / "datasheets" / "corners").glob("*.spice"))
    assert paths["netlist"].read_text() == (PTAT_CASE / "views" / "ptat.spice").read_text()
    assert "spice_sym_def" not in paths["symbol"].read_text()


def test_second_block_corner_files_follow_a_change_in_its_limits(ptat_root):
    limits = ptat_root / "signoff" / "ptat.limits.toml"
    text = limits.read_text()
    assert text.count("temp = 85\n") == 3
    limits.write_text(text.replace("temp = 85\n", "temp = 100\n", 1))
    datasheet.prepare(ptat_root, "ptat")
    assert ".temp 100\n" in (ptat_root / "datasheets" / "corners" / "ptat" / "slow.spice").read_text()
    assert ".temp 85\n" in (ptat_root / "datasheets" / "corners" / "ptat" / "slow_mos_fast_passives.spice").read_text()


def test_the_ptat_sheet_templates_and_corner_files_agree():
    block, sheet, corners, rows, templates = datasheet.load(ROOT, "ptat")
    assert templates == "datasheets/templates/ptat"
    assert [row["name"] for row in rows if row.get("statistic") == "sigma/mean"] == ["mismatch"]
    for corner in corners:
        for mismatch, suffix in ((False, ""), (True, "_mismatch")):
            committed = ROOT / "datasheets" / "corners" / "ptat" / f"{corner['name']}{suffix}.spice"
            assert committed.read_text() == datasheet.corner_deck(corner, mismatch)


def schematic_body(text):
    """A schematic's lines less its title and its SETUP and CONTROL code blocks, with symbols named as from
    the bench's own folder."""
    lines, skipping = [], False
    for line in text.splitlines():
        if line.startswith("C {devices/code_shown.sym}") and ("{name=SETUP" in line or "{name=CONTROL" in line):
            skipping = True
        if not skipping and not line.startswith("T {"):
            lines.append(line.replace("CACE\\{root\\}/benches/ptat/", ""))
        if skipping and line == '"}':
            skipping = False
    return lines


@pytest.mark.parametrize("template, bench", [("dc", "dc"), ("tempco", "tempco"), ("line", "line"),
                                             ("startup", "startup"), ("temperature_sweep", "tempco")])
def test_ptat_templates_keep_in_step_with_their_benches(template, bench):
    ours = (ROOT / "datasheets" / "templates" / "ptat" / f"{template}.sch").read_text()
    theirs = (ROOT / "benches" / "ptat" / f"{bench}.sch").read_text()
    assert "{name=SETUP" in ours and "{name=CONTROL" in ours and "{name=CONTROL" in theirs
    assert schematic_body(ours) == schematic_body(theirs)


def control_block(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if "{name=CONTROL" in line)
    end = lines.index('"}', start)
    return lines[start + 1:end]


def is_subsequence(wanted, lines):
    remaining = iter(lines)
    return all(any(line == candidate for candidate in remaining) for line in wanted)


# dc.sch runs both at-conditions of its rows in one run, so its control block is its own
@pytest.mark.parametrize("name", ["tempco", "line", "startup"])
def test_ptat_templates_run_their_benches_control_block(name):
    ours = control_block((ROOT / "datasheets" / "templates" / "ptat" / f"{name}.sch").read_text())
    theirs = control_block((ROOT / "benches" / "ptat" / f"{name}.sch").read_text())
    printed = [line for line in theirs if line.strip().startswith("print ")]
    assert len(printed) == 1
    assert is_subsequence([line for line in theirs if line not in printed], ours)
    words = printed[0].split()[1:]
    assert any(line.strip().startswith("echo " + " ".join(f"$&{word}" for word in words)) for line in ours)


def test_subsequence_refuses_a_line_out_of_order():
    assert is_subsequence(["a", "c"], ["a", "b", "c"])
    assert not is_subsequence(["c", "a"], ["a", "b", "c"])
    assert not is_subsequence(["a", "d"], ["a", "b", "c"])


def test_template_out_of_step_with_its_bench_is_found():
    bench = (ROOT / "benches" / "ptat" / "dc.sch").read_text()
    assert schematic_body(bench.replace('lab=iout}', 'lab=vptat}', 1)) != schematic_body(bench)


def test_the_ring_oscillator_sheet_templates_and_corner_files_agree():
    block, _sheet, corners, _rows, templates = datasheet.load(ROOT, "ring_oscillator")
    assert templates == "datasheets/templates/ring_oscillator"
    assert [(plot.name, plot.parameter) for plot in block.plots] == [("ring_oscillator_frequency", "temperature_sweep")]
    for corner in corners:
        committed = ROOT / "datasheets" / "corners" / "ring_oscillator" / f"{corner['name']}.spice"
        assert committed.read_text() == datasheet.corner_deck(corner)


RING_TEMPLATES = ROOT / "datasheets" / "templates" / "ring_oscillator"
RING_BENCHES = ROOT / "benches" / "ring_oscillator"


@pytest.mark.parametrize("template, bench", [("osc", "osc"), ("off", "off"), ("temperature_sweep", "osc")])
def test_ring_oscillator_templates_keep_in_step_with_their_benches(template, bench):
    ours = (RING_TEMPLATES / f"{template}.sch").read_text()
    theirs = (RING_BENCHES / f"{bench}.sch").read_text()
    assert "{name=SETUP" in ours and "{name=CONTROL" in ours and "{name=CONTROL" in theirs
    assert schematic_body(ours) == schematic_body(theirs)


def test_ring_oscillator_off_template_runs_its_bench_control_block():
    ours = control_block((RING_TEMPLATES / "off.sch").read_text())
    theirs = control_block((RING_BENCHES / "off.sch").read_text())
    assert is_subsequence([line for line in theirs if line != "print supply_na"], ours)
    assert any(line.startswith("echo $&supply_na ") for line in ours)


def test_ring_oscillator_osc_template_runs_its_bench_control_block_at_both_supplies():
    # the whole block at the corner's supply, and again from the transient on at 3.6 V
    ours = control_block((RING_TEMPLATES / "osc.sch").read_text())
    theirs = [line for line in control_block((RING_BENCHES / "osc.sch").read_text()) if not line.startswith("print ")]
    again = theirs[theirs.index("tran 0.2n 250n"):]
    switch = ours.index("alter @vsupply[pwl] = [ 0 0 5n 3.6 ]")
    assert is_subsequence(theirs[:-1], ours[:switch]) and theirs[-1] == ".endc"
    assert ours[switch + 1] == "alter @ven[pwl] = [ 0 0 15n 0 16n 3.6 ]"
    assert is_subsequence(again, ours[switch + 2:])
    echoed = next(line for line in ours if line.startswith("echo "))
    assert echoed.split(">")[0].split() == ["echo", "$f_corner", "$swing_corner", "$duty_corner", "$start_corner",
                                            "$&supply_ua"]
    for name, figure in (("f_corner", "f_mhz"), ("swing_corner", "swing_pct"), ("duty_corner", "duty_pct"),
                         ("start_corner", "start_ns")):
        assert ours.index(f"set {name} = $&{figure}") < switch


def test_ring_oscillator_sweep_template_measures_as_its_bench():
    ours = control_block((RING_TEMPLATES / "temperature_sweep.sch").read_text())
    theirs = control_block((RING_BENCHES / "osc.sch").read_text())
    counted = theirs[theirs.index("tran 0.2n 250n"):theirs.index("if rising < 2")]
    assert is_subsequence(counted, ours)
    for line in ("meas tran from when v(probe)=$&threshold rise=$&first td=$&enabled",
                 "meas tran till when v(probe)=$&threshold rise=$&last td=$&enabled",
                 "let f_mhz = 1e-6 * periods / (till - from)"):
        assert line in [entry.strip() for entry in theirs] and line in [entry.strip() for entry in ours]


PTAT_FIGURES = {
    "operating_point": ("dc", {"iout_ua": 20.1, "supply_ua": 61.5}),
    "temperature": ("tempco", {"slope_ppm": 3330.0, "linearity_pct": 0.4, "vptat_v": 1.0, "slope_mv_per_k": 3.33}),
    "line": ("line", {"iout_change_pct": 0.3}),
    "startup": ("startup", {"iout_error_pct": 0.05}),
}
PTAT_CORNERS = [corner["name"] for corner in tomllib.loads(PTAT_LIMITS.read_text())["corner"]]
MISMATCH_ROW = next(row for row in tomllib.loads(PTAT_LIMITS.read_text())["spec"] if row["name"] == "mismatch")


def spread(mean, ratio, count=40):
    """count values about mean, half above and half below by one step, whose sample standard deviation
    over the mean is ratio."""
    step = ratio * abs(mean) / math.sqrt(count / (count - 1))
    return [mean + step * (1 if index % 2 else -1) for index in range(count)]


def sampled(values):
    return [("mismatch", "dc", "tt", [{"iout_ua": value, "supply_ua": 61.5} for value in values])]


def fake_run(folder, corners=PTAT_CORNERS, figures=PTAT_FIGURES, samples=sampled(spread(20.1, 0.01)), sweep=True):
    """A CACE run folder with one run of each parameter at each corner, samples as (parameter, bench,
    corner, [{variable: value}]) for runs over mismatch samples, and the temperature sweep with its plots."""
    for parameter, (bench, values) in figures.items():
        for number, corner in enumerate(corners):
            run = folder / "parameters" / parameter / f"run_{number}"
            run.mkdir(parents=True)
            (run / "conditions.yaml").write_text(f"N: {number}\ncorner: {corner}\nfilename: {bench}\n")
            (run / f"{bench}_{number}.data").write_text(" ".join(f"{value:g}" for value in values.values()) + "\n")
    for parameter, bench, corner, rows in samples:
        for index, row in enumerate(rows):
            run = folder / "parameters" / parameter / "run_0" / f"run_{index}"
            run.mkdir(parents=True)
            (run / "conditions.yaml").write_text(f"N: 0\ncorner: {corner}\nfilename: {bench}\n"
                                                 f"iterations: {index + 1}.0\nmismatch: _mismatch\n")
            (run / f"{bench}_0.data").write_text(" ".join(f"{value:.12g}" for value in row.values()) + "\n")
    if sweep:
        parameter = folder / "parameters" / "temperature_sweep"
        for number, corner in enumerate(["tt", "slow", "fast"]):
            run = parameter / f"run_{number}"
            run.mkdir(parents=True)
            (run / "conditions.yaml").write_text(f"N: {number}\ncorner: {corner}\nfilename: temperature_sweep\n")
            (run / f"temperature_sweep_{number}.data").write_text(
                "".join(f"{temp} {0.9 + 0.003 * temp:g} {20 + 0.06 * temp:g}\n" for temp in range(-20, 90, 5)))
        for plot in ("ptat_vptat", "ptat_iout"):
            (parameter / f"{plot}.png").write_bytes(b"\x89PNG " + plot.encode())
    (folder / "error.log").write_text("")
    return folder


@pytest.fixture
def ptat_run(ptat_root):
    return ptat_root / "build" / "datasheet" / "ptat" / "runs" / "RUN_2026-12-21_00-00-00"


def ptat_page(ptat_root, monkeypatch, run):
    monkeypatch.setattr(datasheet, "run_cace", lambda *arguments: run)
    return datasheet.write(ptat_root, "ptat", "a test run", 1)


def test_second_block_page_with_its_plots(ptat_root, ptat_run, monkeypatch):
    judged, page = ptat_page(ptat_root, monkeypatch, fake_run(ptat_run))
    assert page == ptat_root / "datasheets" / "ptat.md"
    assert {entry["row"]["name"]: entry["status"] for entry in judged} == {
        "output_current": "met", "slope": "met", "linearity": "met", "line_regulation": "met", "startup": "met",
        "supply_current": "met", "mismatch": "met"}
    text = page.read_text()
    assert "\n# PTAT core datasheet\n" in text
    assert "its schematic netlist, `views/ptat.spice`. CACE runs the testbenches of `benches/ptat`, adapted as CACE " \
           "templates in `datasheets/templates/ptat`," in text
    assert "judged against the rows of `signoff/ptat.toml`" in text
    assert "judges it on `build/gds/ptat.gds`" in text
    assert datasheet.read_reported(text, "tempco.slope_mv_per_k", "fast") == 3.33
    assert "\n## vptat against temperature\n\n![vptat from -20 to 85 C" in text
    assert text.endswith("](ptat_iout.png)\n")
    for plot in ("ptat_vptat", "ptat_iout"):
        assert (page.parent / f"{plot}.png").read_bytes() == b"\x89PNG " + plot.encode()


def test_second_block_page_with_its_mismatch_row(ptat_root, ptat_run, monkeypatch):
    samples = [20 + 0.1 * (index % 5 - 2) for index in range(40)]
    judged, page = ptat_page(ptat_root, monkeypatch, fake_run(ptat_run, samples=sampled(samples)))
    rows = {entry["row"]["name"]: entry for entry in judged}
    assert rows["mismatch"]["status"] == "met"
    assert rows["mismatch"]["cells"] == {"tt": f"{statistics.stdev(samples) / statistics.mean(samples):.4g}"}

    # the output current at each corner keeps its own single value beside the samples at tt
    assert rows["output_current"]["cells"]["tt"] == "20.1"
    text = page.read_text()
    assert datasheet.read_row(text, MISMATCH_ROW, "tt") == pytest.approx(0.007161, rel=1e-4)


def test_mismatch_row_without_a_run_over_samples_fails(ptat_root, ptat_run, monkeypatch):
    sheet = ptat_root / "datasheets" / "ptat.yaml"
    text = sheet.read_text()
    start = text.index("  mismatch:\n    display: Mismatch")
    sheet.write_text(text[:start] + text[text.index("  temperature:\n", start):])
    with pytest.raises(datasheet.DatasheetError, match="row mismatch: no bench of the sheet makes dc.iout_ua over "
                                                       "mismatch samples"):
        ptat_page(ptat_root, monkeypatch, fake_run(ptat_run, samples=()))


def test_output_current_from_samples_alone_fails(ptat_root, ptat_run, monkeypatch):
    sheet = ptat_root / "datasheets" / "ptat.yaml"
    text = sheet.read_text()
    start = text.index("  operating_point:\n")
    sheet.write_text(text[:start] + text[text.index("  mismatch:\n    display: Mismatch", start):])
    figures = {name: entry for name, entry in PTAT_FIGURES.items() if name != "operating_point"}
    with pytest.raises(datasheet.DatasheetError, match="row output_current: no bench of the sheet makes dc.iout_ua at "
                                                       "each corner"):
        ptat_page(ptat_root, monkeypatch, fake_run(ptat_run, figures=figures))


# sigma over the mean, judged as signoff judges it
def judge_mismatch(values, row=MISMATCH_ROW):
    figures = {("dc", "iout_ua", datasheet.OVER_SAMPLES): values}
    judged, _ = datasheet.judge([row], [{"name": name} for name in PTAT_CORNERS], figures)
    return judged[0]


@pytest.mark.parametrize("factor, status", [(0.999, "met"), (1.001, "missed")])
@pytest.mark.parametrize("mean", [20.1, -20.1])
def test_sigma_over_mean_just_either_side_of_its_limit(factor, status, mean):
    # signoff divides by the magnitude of the mean, so a current of either sign is judged alike
    values = spread(mean, factor * MISMATCH_ROW["max"])
    entry = judge_mismatch({"tt": values})
    assert entry["status"] == status
    assert entry["cells"] == {"tt": f"{factor * MISMATCH_ROW['max']:.4g}"}


def test_sigma_over_mean_is_the_sample_standard_deviation():
    # 0.5 % past the limit with n - 1, and 0.8 % inside it with n
    values = spread(20.1, 1.005 * MISMATCH_ROW["max"])
    assert statistics.pstdev(values) / statistics.mean(values) < MISMATCH_ROW["max"]
    assert judge_mismatch({"tt": values})["status"] == "missed"


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_sigma_over_mean_whatever_the_order_of_its_samples(order):
    values = sorted(spread(20.1, 0.012) + [20.1 + 0.5, 20.1 - 0.5])[:40]
    if order == "falling":
        values = values[::-1]
    expected = statistics.stdev(values) / statistics.mean(values)
    assert judge_mismatch({"tt": values})["cells"]["tt"] == f"{expected:.4g}"


@pytest.mark.parametrize("first, second", [(0.010, 0.020), (0.020, 0.010)])
def test_sigma_over_mean_missed_at_either_of_two_corners(first, second):
    row = dict(MISMATCH_ROW, corners=["tt", "slow"])
    entry = judge_mismatch({"tt": spread(20.1, first), "slow": spread(18.2, second)}, row)
    assert entry["status"] == "missed"
    assert entry["cells"] == {"tt": f"{first:.4g}", "slow": f"{second:.4g}"}


@pytest.mark.parametrize("values, words", [
    ([0.1, -0.1] * 20, "sigma/mean of samples whose mean is zero"),
    (spread(20.1, 0.01, count=39), "39 samples, not 40"),
    ([], "no dc.iout_ua at tt"),
])
def test_sigma_over_mean_of_unusable_samples_fails(values, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        judge_mismatch({"tt": values})


def test_unknown_statistic_fails():
    with pytest.raises(datasheet.DatasheetError, match="statistic 'sigma/median' is not supported"):
        judge_mismatch({"tt": spread(20.1, 0.01)}, dict(MISMATCH_ROW, statistic="sigma/median"))


@pytest.mark.parametrize("change, words", [
    ("garbled", "not all numbers"),
    ("missing file", "cannot read the figures"),
    ("missing sample", "39 samples, not 40"),
    ("no sample number", "no sample number, or one that another run has"),
    ("repeated sample number", "no sample number, or one that another run has"),
])
def test_missing_or_garbled_sample_fails(ptat_root, ptat_run, monkeypatch, change, words):
    run = fake_run(ptat_run)
    sample = run / "parameters" / "mismatch" / "run_0" / "run_7"
    if change == "garbled":
        (sample / "dc_0.data").write_text("20.1x 61.5\n")
    elif change == "missing file":
        (sample / "dc_0.data").unlink()
    elif change == "missing sample":
        shutil.rmtree(sample)
    else:
        conditions = sample / "conditions.yaml"
        number = "" if change == "no sample number" else "iterations: 3.0\n"
        conditions.write_text(conditions.read_text().replace("iterations: 8.0\n", number))
    with pytest.raises(datasheet.DatasheetError, match=words):
        ptat_page(ptat_root, monkeypatch, run)


@pytest.mark.parametrize("old, new, words", [
    ("| 0.01 |", "| 0.0l |", "'0.0l' is not a number"),
    ("| 0.01 |", "|  |", "'' is not a number"),
    ("## Specification", "## Rows", "no section '## Specification'"),
    ("| tt | slow |", "| typ | slow |", "no column tt"),
])
def test_missing_or_garbled_row_on_the_page_fails(ptat_root, ptat_run, monkeypatch, old, new, words):
    _, page = ptat_page(ptat_root, monkeypatch, fake_run(ptat_run))
    text = page.read_text()
    assert datasheet.read_row(text, MISMATCH_ROW, "tt") == 0.01
    assert old in text
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_row(text.replace(old, new), MISMATCH_ROW, "tt")


# figures that no row judges
def test_unjudged_figures_are_reported(limits, run):
    corners, rows = limits
    figures = datasheet.reported(SHEET, rows, corners, datasheet.collect(run, SHEET))
    assert [entry["figure"] for entry in figures] == ["vicm.vicm_low_v", "vicm.vicm_high_v"]
    assert figures[0]["cells"] == {"tt": "0.5105", "slow": "0.6214"}
    assert figures[1]["cells"] == {"tt": "2.308", "slow": "1.987"}
    assert figures[1]["unit"] == "V"


def test_reported_figure_missing_at_a_corner_fails(limits, run):
    corners, rows = limits
    shutil.rmtree(run / "parameters" / "input_cm_range" / "run_1")
    with pytest.raises(datasheet.DatasheetError, match="vicm.vicm_low_v: no value at slow"):
        datasheet.reported(SHEET, rows, corners, datasheet.collect(run, SHEET))


def test_reported_figure_with_two_values_fails(limits, run):
    corners, rows = limits
    (run / "parameters" / "input_cm_range" / "run_0" / "vicm_0.data").write_text("0.51 2.3\n0.52 2.31\n")
    with pytest.raises(datasheet.DatasheetError, match="at tt: 2 values, not one"):
        datasheet.reported(SHEET, rows, corners, datasheet.collect(run, SHEET))


@pytest.fixture
def page(limits, run):
    corners, rows = limits
    figures = datasheet.collect(run, SHEET)
    judged, layout = datasheet.judge(rows, corners, figures)
    return datasheet.render(LNA, judged, layout, corners, "config.toml", "datasheets/templates",
                            "make datasheet on 2026-12-21", "RUN_1", datasheet.reported(SHEET, rows, corners, figures))


def test_reported_figures_read_back_from_the_page(page):
    assert "\n| `vicm.vicm_low_v` | lowest VICM | V | 0.5105 | 0.6214 |\n" in page
    assert "\nSteps VICM.\n" in page
    assert datasheet.read_reported(page, "vicm.vicm_low_v", "slow") == 0.6214
    assert datasheet.read_reported(page, "vicm.vicm_high_v", "tt") == 2.308


@pytest.mark.parametrize("old, new, words", [
    ("## Reported figures", "## Other figures", "no section"),
    ("| `vicm.vicm_low_v` |", "| `vicm.vicm_top_v` |", "0 rows"),
    ("| `vicm.vicm_high_v` |", "| `vicm.vicm_low_v` |", "2 rows"),
    ("| Figure | About | Unit | tt | slow |", "| Figure | About | Unit | typ | slow |", "no column tt"),
    ("| 0.5105 |", "| 0.51o5 |", "'0.51o5' is not a number"),
    ("| 0.5105 |", "| nan |", "'nan' is not finite"),
    ("| 0.5105 |", "|  |", "'' is not a number"),
    ("| 0.5105 | 0.6214 |", "| 0.5105 | 0.6214 | 0.7 |", "6 cells under 5 headings"),
])
def test_missing_or_garbled_reported_figure_fails(page, old, new, words):
    assert old in page
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_reported(page.replace(old, new), "vicm.vicm_low_v", "tt")


# the reported figures at typical against a second method on the schematic
def compression_point(inputs, outputs, drop_db=1.0):
    """Input and output amplitude at which a sine through a static transfer curve keeps a fundamental
    drop_db below its small-signal gain."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise ValueError("the inputs of the transfer curve must rise")
    span = min(-inputs[0], inputs[-1])
    if span <= 0:
        raise ValueError("the transfer curve must span zero")
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    amplitudes = np.linspace(np.max(np.diff(inputs)), span, 1000)
    gains = np.array([2 * np.mean(np.interp(amplitude * np.sin(phase), inputs, outputs) * np.sin(phase)) / amplitude
                      for amplitude in amplitudes])
    floor = gains[0] * 10 ** (-drop_db / 20)
    below = np.nonzero(gains < floor)[0]
    if not below.size:
        raise ValueError(f"the gain stays within {drop_db} dB up to {span:g} at the input")
    index = below[0]
    share = (gains[index - 1] - floor) / (gains[index - 1] - gains[index])
    amplitude = amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    return amplitude, floor * amplitude


def gain_limits(levels, gains_db, reference=1.2, drop_db=1.0):
    """The levels below and above reference at which the gain has fallen drop_db below its value there."""
    order = np.argsort(levels)
    levels, gains_db = np.asarray(levels, float)[order], np.asarray(gains_db, float)[order]
    if not levels[0] < reference < levels[-1]:
        raise ValueError(f"the levels do not hold {reference:g}")
    start = np.interp(reference, levels, gains_db)
    floor = start - drop_db
    limits = []
    for side, indices in (("below", np.nonzero(levels < reference)[0][::-1]),
                          ("above", np.nonzero(levels > reference)[0])):
        last_level, last_gain = reference, start
        for index in indices:
            if gains_db[index] < floor:
                share = (last_gain - floor) / (last_gain - gains_db[index])
                limits.append(last_level + share * (levels[index] - last_level))
                break
            last_level, last_gain = levels[index], gains_db[index]
        else:
            raise ValueError(f"the gain stays within {drop_db} dB of its value at {reference:g} {side} it")
    return tuple(limits)


def test_compression_point_of_a_cubic():
    # x - x^3/3 has a fundamental of A - A^3/4, so it is 1 dB down at A = 2 (1 - 10^(-1/20))^0.5
    inputs = np.linspace(-1, 1, 2001)
    amplitude, output = compression_point(inputs, inputs - inputs ** 3 / 3)
    assert amplitude == pytest.approx(2 * (1 - 10 ** (-1 / 20)) ** 0.5, rel=1e-3)
    assert output == pytest.approx(amplitude * 10 ** (-1 / 20), rel=1e-3)


def test_compression_point_of_a_straight_line_fails():
    inputs = np.linspace(-1, 1, 201)
    with pytest.raises(ValueError, match="stays within 1.0 dB up to 1"):
        compression_point(inputs, 12 * inputs)


def test_compression_point_of_a_falling_sweep_fails():
    inputs = np.linspace(1, -1, 201)
    with pytest.raises(ValueError, match="must rise"):
        compression_point(inputs, inputs - inputs ** 3 / 3)


@pytest.mark.parametrize("flip", [False, True])
def test_gain_limits_of_a_lopsided_curve(flip):
    # 1 dB down 0.5 below 1.2 and 1.0 above it, on a rising or a falling sweep
    levels = np.linspace(0, 3, 301)
    gains = np.where(levels < 1.2, 20 - 4 * (levels - 1.2) ** 2, 20 - (levels - 1.2) ** 2)
    if flip:
        levels, gains = levels[::-1], gains[::-1]
    low, high = gain_limits(levels, gains)
    assert low == pytest.approx(0.7, abs=2e-3)
    assert high == pytest.approx(2.2, abs=2e-3)


def test_gain_limits_without_a_crossing_fail():
    levels = np.linspace(0, 3, 301)
    with pytest.raises(ValueError, match="above it"):
        gain_limits(levels, 20 - 4 * np.minimum(levels - 1.2, 0) ** 2)
    with pytest.raises(ValueError, match="do not hold 1.2"):
        gain_limits(levels[:100], 20 - levels[:100])


INPUTS = """vicm vicm 0 1.2
vdiff vdiff 0 0
ep inp vicm vdiff 0 0.5
en inn vicm vdiff 0 -0.5
xdut inp inn outp outn vocm ibias vdd vss lna"""


def tt_deck(title, control):
    return deck(title, INPUTS, control)


def columns(path):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    return np.array(rows).T


def page_figure(figure):
    return datasheet.read_reported((ROOT / "datasheets" / "lna.md").read_text(), figure, "tt")


@pytest.fixture(scope="module")
def swing_from_transfer_curve(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transfer")
    simulate(tt_deck("LNA DC transfer", """dc vdiff -0.4 0.4 4m
let vd = v(outp) - v(outn)
wrdata transfer vd"""), folder, "transfer", ())
    return compression_point(*columns(folder / "transfer"))[1]


# the DC gain against VICM from two offsets of 1 mV either way
GAIN_AGAINST_VICM = """alter vdiff dc = -1m
dc vicm 0.2 2.8 20m
let vd = v(outp) - v(outn)
wrdata minus vd
alter vdiff dc = 1m
dc vicm 0.2 2.8 20m
let vd = v(outp) - v(outn)
wrdata plus vd"""


def range_of(text, folder):
    simulate(text, folder, "vicm", ())
    levels, minus = columns(folder / "minus")
    _levels, plus = columns(folder / "plus")
    return gain_limits(levels, 20 * np.log10((plus - minus) / 2e-3))


@pytest.fixture(scope="module")
def range_from_dc_gain(tmp_path_factory):
    return range_of(tt_deck("LNA DC gain against VICM", GAIN_AGAINST_VICM), tmp_path_factory.mktemp("vicm"))


@pytest.fixture(scope="module")
def range_after_extraction(extracted_lna, tmp_path_factory):
    text = deck("LNA DC gain against VICM, extracted", INPUTS, GAIN_AGAINST_VICM, netlist=extracted_lna)
    return range_of(text, tmp_path_factory.mktemp("vicm_extracted"))


def swing_agrees(sheet, predicted):
    # 10 % keeps out a factor of 2 either way, an rms or peak-to-peak reading, and the amplitude
    # at which the slope rather than the fundamental is 1 dB down (about half the input here)
    return abs(sheet / predicted - 1) <= 0.10


def range_agrees(sheet, predicted):
    # 50 mV: a factor of 2 on either distance from 1.2 V moves a limit by 0.34 V or more,
    # and swapped limits sit 1.8 V apart
    return all(abs(value - reference) <= 0.05 for value, reference in zip(sheet, predicted))


@pytest.mark.parametrize("ratio, agrees", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_swing_tolerance(ratio, agrees):
    assert swing_agrees(ratio * 1.4, 1.4) is agrees


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("shift, agrees", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_range_tolerance(side, shift, agrees):
    sheet = [0.5, 2.3]
    sheet[side] += shift
    assert range_agrees(sheet, (0.5, 2.3)) is agrees


def test_swing_against_the_dc_transfer_curve(swing_from_transfer_curve):
    sheet = page_figure("swing.swing_vpk")
    print(f"swing at tt: {sheet:.4g} V on the datasheet, {swing_from_transfer_curve:.4g} V from the DC transfer curve")
    assert swing_agrees(sheet, swing_from_transfer_curve)


@pytest.mark.parametrize("scale", [2, 0.5, 2 ** 0.5, 2 ** -0.5])
def test_swing_comparison_refuses_a_scaled_figure(swing_from_transfer_curve, scale):
    assert not swing_agrees(scale * page_figure("swing.swing_vpk"), swing_from_transfer_curve)


def test_vicm_range_against_the_dc_gain(range_from_dc_gain):
    sheet = (page_figure("vicm.vicm_low_v"), page_figure("vicm.vicm_high_v"))
    low, high = range_from_dc_gain
    print(f"VICM range at tt: {sheet[0]:.4g} to {sheet[1]:.4g} V on the datasheet, {low:.4g} to {high:.4g} V "
          "from the DC gain")
    assert range_agrees(sheet, range_from_dc_gain)


@pytest.mark.parametrize("change", ["low twice as far", "low half as far", "high twice as far", "high half as far",
                                    "swapped"])
def test_vicm_comparison_refuses_a_wrong_range(range_from_dc_gain, change):
    low, high = page_figure("vicm.vicm_low_v"), page_figure("vicm.vicm_high_v")
    side, _, factor = change.partition(" ")
    scale = {"twice as far": 2, "half as far": 0.5}.get(factor)
    if side == "low":
        low = 1.2 - scale * (1.2 - low)
    elif side == "high":
        high = 1.2 + scale * (high - 1.2)
    else:
        low, high = high, low
    assert not range_agrees((low, high), range_from_dc_gain)


# the reported figures after extraction
SIM_OUTPUT = """run: make datasheet-extracted BLOCK=lna on 2026-12-21
vicm tt: gain=1.2..24.1, vicm_low_v=0.5803, vicm_high_v=2.2
vicm slow: vicm_low_v=0.7012, vicm_high_v=1.901
Not a sign-off. Extracted netlists; runs in build/signoff/lna.sim.vicm/spec
"""


@pytest.fixture
def reports(limits, run):
    corners, rows = limits
    return corners, datasheet.reported(SHEET, rows, corners, datasheet.collect(run, SHEET))


def test_figures_after_extraction_from_the_sim_output(reports, tmp_path):
    corners, found = reports
    path = tmp_path / "extracted.txt"
    path.write_text(SIM_OUTPUT)
    after = datasheet.read_extracted(path, found, corners)
    assert after["run"] == "make datasheet-extracted BLOCK=lna on 2026-12-21"
    assert [entry["figure"] for entry in after["reports"]] == ["vicm.vicm_low_v", "vicm.vicm_high_v"]
    assert after["reports"][0]["cells"] == {"tt": "0.5803", "slow": "0.7012"}
    assert after["reports"][1]["cells"] == {"tt": "2.2", "slow": "1.901"}


@pytest.mark.parametrize("old, new, words", [
    ("run: make datasheet-extracted BLOCK=lna on 2026-12-21\n", "", "does not name the run"),
    ("run: make datasheet-extracted BLOCK=lna on 2026-12-21", "run: ", "does not name the run"),
    ("vicm slow: vicm_low_v=0.7012, vicm_high_v=1.901\n", "", "no vicm.vicm_low_v at slow"),
    ("vicm slow: vicm_low_v=0.7012, vicm_high_v=1.901\n", "vicm slow: error: the run stopped\n",
     "no vicm.vicm_low_v at slow"),
    ("vicm_high_v=1.901", "vicm_top_v=1.901", "no vicm.vicm_high_v at slow"),
    ("vicm_low_v=0.7012", "vicm_low_v=0.70l2", "is not a number"),
    ("vicm_low_v=0.7012", "vicm_low_v=nan", "is not finite"),
    ("vicm slow:", "vicm tt:", "given twice"),
])
def test_missing_or_garbled_figures_after_extraction_fail(reports, tmp_path, old, new, words):
    corners, found = reports
    assert old in SIM_OUTPUT
    path = tmp_path / "extracted.txt"
    path.write_text(SIM_OUTPUT.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_extracted(path, found, corners)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_extracted(tmp_path / "missing.txt", found, corners)


def test_figures_after_extraction_sit_beside_the_schematics(limits, run, reports, tmp_path):
    corners, rows = limits
    _corners, found = reports
    path = tmp_path / "extracted.txt"
    path.write_text(SIM_OUTPUT)
    figures = datasheet.collect(run, SHEET)
    judged, layout = datasheet.judge(rows, corners, figures)
    page = datasheet.render(LNA, judged, layout, corners, "config.toml", "datasheets/templates", "a test run",
                            "RUN_1", found, datasheet.read_extracted(path, found, corners))
    assert page.index(datasheet.REPORTED_HEADING) < page.index(datasheet.EXTRACTED_HEADING)
    assert "from make datasheet-extracted BLOCK=lna on 2026-12-21" in page
    assert datasheet.read_reported(page, "vicm.vicm_low_v", "tt") == 0.5105
    assert datasheet.read_reported(page, "vicm.vicm_low_v", "tt", datasheet.EXTRACTED_HEADING) == 0.5803
    assert datasheet.read_reported(page, "vicm.vicm_high_v", "slow", datasheet.EXTRACTED_HEADING) == 1.901


def test_the_lna_page_needs_its_figures_after_extraction():
    with pytest.raises(datasheet.DatasheetError, match="make datasheet-extracted"):
        datasheet.write(ROOT, "lna", "a test run", 1)


def test_rows_of_the_extracted_layout_are_left_to_the_sign_off(limits, run):
    corners, rows = limits
    row = {"name": "supply_drop_vdd", "figure": "supply.vdd_drop_mv", "max": 5, "unit": "mV", "cell": "lna",
           "about": "drop from the vdd pin to any MOS source"}
    figures = datasheet.collect(run, SHEET)
    with pytest.raises(datasheet.DatasheetError, match="no bench of the sheet makes supply.vdd_drop_mv"):
        datasheet.judge(rows + [row], corners, figures)
    judged, layout = datasheet.judge(rows + [row], corners, figures, ("supply",))
    assert [entry["name"] for entry in layout] == ["area", "supply_drop_vdd"]
    page = datasheet.render(LNA, judged, layout, corners, "config.toml", "datasheets/templates", "a test run",
                            "RUN_1")
    assert ("The row \"drop from the vdd pin to any MOS source\" (at most 5 mV) is a figure of the extracted "
            "layout, so the sign-off judges it on the netlist extracted from `build/gds/lna.gds`") in page


@pytest.mark.parametrize("name", ["swing", "vicm"])
def test_benches_after_extraction_are_their_templates_without_cace(name):
    template = (ROOT / "datasheets" / "templates" / f"{name}.sch").read_text().splitlines()
    bench = (ROOT / "benches" / "lna_extracted" / f"{name}.sch").read_text().splitlines()
    start = next(number for number, line in enumerate(template) if "{name=SETUP" in line)
    end = template.index('"}', start)
    kept = [line for line in template[:start] + template[end + 1:] if "CACE" not in line]
    assert bench == kept
    assert len(template) - len(kept) == end - start + 2


def test_vicm_range_after_extraction_against_the_dc_gain(range_after_extraction):
    text = (ROOT / "datasheets" / "lna.md").read_text()
    sheet = tuple(datasheet.read_reported(text, figure, "tt", datasheet.EXTRACTED_HEADING)
                  for figure in ("vicm.vicm_low_v", "vicm.vicm_high_v"))
    low, high = range_after_extraction
    print(f"VICM range at tt after extraction: {sheet[0]:.4g} to {sheet[1]:.4g} V on the datasheet, {low:.4g} to "
          f"{high:.4g} V from the DC gain")
    assert range_agrees(sheet, range_after_extraction)


# the PTAT page's figures at tt against signoff on the schematic and the hand calculation
PTAT_PAGE = ROOT / "datasheets" / "ptat.md"
PTAT_ROWS = {row["name"]: row for row in tomllib.loads(PTAT_LIMITS.read_text())["spec"]}


def agrees(page, second, tolerance):
    return abs(page / second - 1) <= tolerance


@pytest.mark.parametrize("ratio, agreed", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_agreement_just_either_side_of_its_tolerance(ratio, agreed):
    assert agrees(ratio * 20.0, 20.0, 1e-3) is agreed


@pytest.fixture(scope="module")
def signoff_dc(tmp_path_factory):
    """The dc bench's rows on the schematic from signoff sim, at tt with its 40 mismatch samples and at slow:
    {(row, where): value}."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on the PATH"
    folder = tmp_path_factory.mktemp("signoff_dc")
    found = {}
    for corner, samples in (("tt", "40"), ("slow", "0")):
        out = folder / corner
        run = subprocess.run([signoff, "sim", "signoff/ptat.toml", "dc", "--schematic", "--corner", corner,
                              "--samples", samples, "-j", "1", "--out", str(out)],
                             cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert run.returncode == 0, run.stdout + run.stderr
        with open(out / "spec" / "values.csv", newline="") as handle:
            for entry in csv.DictReader(handle):
                found[entry["row"], entry["where"]] = float(entry["value"])
    return found


def page_row(name, corner):
    return datasheet.read_row(PTAT_PAGE.read_text(), PTAT_ROWS[name], corner)


@pytest.mark.parametrize("name, where", [
    ("output_current", "tt temp=27"), ("output_current", "slow temp=27"),
    ("supply_current", "tt vdd=3.6"), ("supply_current", "slow vdd=3.6"),
])
def test_currents_against_signoff_on_the_schematic(signoff_dc, name, where):
    # 0.1 %: the page rounds to four digits, and the supply current at tt's own 3.3 V in place of
    # 3.6 V reads 0.6 % low; slow runs at 85 C, so its output current tells 27 C from the corner's own
    page, second = page_row(name, where.split()[0]), signoff_dc[name, where]
    print(f"{name} at {where}: {page:.4g} on the datasheet, {second:.6g} from signoff sim")
    assert agrees(page, second, 1e-3)
    assert not agrees(2 * page, second, 1e-3) and not agrees(page / 2, second, 1e-3)


def test_mismatch_against_signoff_on_the_schematic(signoff_dc):
    # Both seed sample k with k, so the two sets of 40 are the same draw, and n in place of n - 1
    # would read 1.3 % low.
    page, second = page_row("mismatch", "tt"), signoff_dc["mismatch", "tt, sigma/mean of 40 samples"]
    print(f"sigma/mean of iout at tt: {page:.4g} on the datasheet, {second:.6g} from signoff sim")
    assert agrees(page, second, 5e-3)
    assert not agrees(page * math.sqrt(39 / 40), second, 5e-3)


def test_vptat_slope_against_the_hand_calculation():
    # Deep in weak inversion vptat is 2 (R2/R) k/q ln K T, so it rises by 2 x 8 x k/q ln 8 = 2.87 mV/K
    # and its slope over its 27 C value is 1/T. Moderate inversion puts the schematic about 9 % above
    # the first and 6 % below the second.
    params = tomllib.loads((ROOT / "blocks" / "ptat" / "params.toml").read_text())
    ratio = 2 * params["resistor"]["vptat_units"] / params["resistor"]["core_units"]
    hand = 1e3 * ratio * BOLTZMANN / CHARGE * math.log(params["core"]["k"])
    page = datasheet.read_reported(PTAT_PAGE.read_text(), "tempco.slope_mv_per_k", "tt")
    slope = page_row("slope", "tt")
    print(f"vptat slope at tt: {page:.4g} mV/K and {slope:.4g} ppm/K on the datasheet, {hand:.4g} mV/K and "
          f"{1e6 / 300.15:.4g} ppm/K by hand")
    assert agrees(page, hand, 0.12) and not agrees(-page, hand, 0.12) and not agrees(page / 2, hand, 0.12)
    assert agrees(slope, 1e6 / 300.15, 0.10)
