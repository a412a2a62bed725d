import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from luzprim import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
SHEET = {
    "name": "lna",
    "default_conditions": {"corner": {"enumerate": ["tt", "slow"]}},
    "parameters": {
        "ac": {"tool": {"ngspice": {"template": "ac.sch", "variables": ["gain_db", "bw_mhz", "flatness_db"]}}},
        "offset": {"tool": {"ngspice": {"template": "offset.sch", "collate": "iterations", "variables": ["vos_mv"]}}},
        "startup_cm": {"tool": {"ngspice": {"template": "startup.sch", "variables": ["cm_error_mv"]}}},
        "area": {"tool": "magic_area"},
    },
}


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
    sheet = dict(SHEET, paths={"root": "..", "netlist": "work/netlist", "schematic": "work/xschem", "runs": "work/runs"})
    paths = datasheet.stage(sheet, tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol)

    slow = (tmp_path / "sheets" / "corners" / "slow_mismatch.spice").read_text()
    assert ".lib cornerMOShv.lib mos_ss_mismatch\n.lib cornerRES.lib res_wcs_mismatch\n" in slow
    assert ".temp 85\n.param corner_vdd=3.0\n" in slow
    assert ".lib cornerCAP.lib cap_typ\n" in (tmp_path / "sheets" / "corners" / "tt.spice").read_text()
    assert "spice_sym_def" not in (tmp_path / "work" / "xschem" / "lna.sym").read_text()
    assert (tmp_path / "work" / "netlist" / "schematic" / "lna.spice").read_text() == netlist.read_text()
    assert paths["runs"].resolve() == (tmp_path / "work" / "runs").resolve()

    other = dict(sheet, default_conditions={"corner": {"enumerate": ["slow", "tt"]}})
    with pytest.raises(datasheet.DatasheetError, match="not those of the limits"):
        datasheet.stage(other, tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol)
    with pytest.raises(datasheet.DatasheetError, match="no path 'runs'"):
        datasheet.stage(SHEET | {"paths": {"root": "..", "netlist": "n", "schematic": "s"}},
                        tmp_path / "sheets" / "lna.yaml", corners, netlist, symbol)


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
    page = datasheet.render(judged, layout, corners, "config.toml", "make datasheet on 2026-12-20", "RUN_1")
    assert page.splitlines()[0].startswith("Generated by luzprim.datasheet")
    assert "make datasheet on 2026-12-20, CACE run RUN_1" in page
    assert "\\|mean\\| + 3 sigma" in page
    assert "layout bounding box" in page
    with pytest.raises(datasheet.DatasheetError, match="must be named"):
        datasheet.render(judged, layout, corners, "config.toml", "  ", "RUN_1")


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
