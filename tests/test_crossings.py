import sys
from pathlib import Path
import tomllib

import pytest

from luzprim import crossings
from luzprim.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "crossings"

sys.path.insert(0, str(CASES))
import render_lna  # noqa: E402

LIMITS = crossings.read_toml(ROOT / "signoff" / "lna.limits.toml")
BLOCK = crossings.read_toml(ROOT / "signoff" / "lna.toml")
ROWS = {row.name: row for row in crossings.spec_rows(LIMITS)}
TT = crossings.Crossing("tt", 27, 3.3, "typ")
COLD = crossings.Crossing("ss", -20, 3.6, "typ")
TWO = [(TT, "tt"), (COLD, "ss_m20_3v6_typ")]


def test_every_crossing_once_with_the_locked_corners():
    every = crossings.crossings()
    assert len(every) == len(set(every)) == 81
    assert len({crossing.name for crossing in every}) == 81
    assert crossings.Crossing("ss", -20, 3.0, "wcs").name == "ss_m20_3v0_wcs"

    locked = crossings.locked_corners(LIMITS)
    assert sorted(locked.values()) == sorted(corner["name"] for corner in LIMITS["corner"])
    assert len(locked) == 7
    assert locked[crossings.Crossing("ss", 85, 3.0, "bcs")] == "slow_mos_fast_passives"

    config = tomllib.loads(crossings.study_config(BLOCK, LIMITS))
    own = [crossings.Crossing(corner["process"], corner["temp"], corner["vdd"], corner["res"]) for corner in config["corner"]]
    assert len(own) == 74
    assert set(own) | set(locked) == set(every)
    assert config["include"] == BLOCK["include"]
    assert [bench["name"] for bench in config["bench"]] == list(crossings.BENCHES)


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "cannot read"),
    ("empty.csv", "no values with the columns"),
    ("no_columns.csv", "no values with the columns"),
    ("ragged.csv", "header's columns"),
    ("not_a_number.csv", "not a number"),
    ("not_finite.csv", "not finite"),
    ("schematic.csv", "not the extracted layout"),
])
def test_unreadable_values_fail(name, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.read_values(CASES / name)


def results(case):
    folder = CASES / case
    log = folder / "dc.out"
    return {"dc": (crossings.read_values(folder / "values.csv"), crossings.read_statuses(folder / "table.md"),
                   log.read_text(), str(log))}


def test_figures_come_from_the_values():
    study = crossings.gather(list(ROWS.values()), TWO, results("clean"))
    assert study.figures == {("supply_current", "tt"): 1.1997534716, ("supply_current", "ss_m20_3v6_typ"): 1.1991183578}
    assert not study.voided


def test_a_voided_run_is_listed_and_the_rest_read():
    study = crossings.gather(list(ROWS.values()), TWO, results("voided"))
    assert list(study.voided) == ["ss_m20_3v6_typ"]
    assert study.figures == {("supply_current", "tt"): 1.1998}
    text = crossings.render(study, "a test run", "study.toml")
    assert "One crossing had voided runs" in text
    assert "the deck ran at 27 C, not -20 C" in text


def test_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    values, statuses, text, log = results("clean")["dc"]
    text = "\n".join(line for line in text.splitlines() if "ss_m20" not in line)
    with pytest.raises(crossings.CrossingError, match="no run of dc at ss_m20_3v6_typ"):
        crossings.gather(list(ROWS.values()), TWO, {"dc": (values, statuses, text, log)})

    monkeypatch.chdir(ROOT)
    report = tmp_path / "crossings.rst"
    assert main(["crossings", "--report-only", "--out", str(tmp_path), "--run", "a test run", "--output", str(report)]) == 1
    assert "cannot read the run's output" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("row, low, high", [("gain", 21.0, 23.0), ("noise_1m", 4.0, 3.0)])
def test_worst_case_in_both_orders(row, low, high):
    for first, second in ((low, high), (high, low)):
        study = crossings.Study(TWO, [ROWS[row]], {(row, "tt"): first, (row, "ss_m20_3v6_typ"): second}, {}, [])
        name, value, margin = study.worst(ROWS[row])
        assert value == low
        assert name == ("tt" if first == low else "ss_m20_3v6_typ")
        assert margin == pytest.approx(ROWS[row].margin(low))


@pytest.mark.parametrize("row, inside, past", [("gain", 20.0, 19.999), ("noise_1m", 5.0, 5.001),
                                               ("cm_phase_margin", 45.0, 44.99)])
def test_a_value_just_past_the_limit_is_missed(row, inside, past):
    study = crossings.Study(TWO, [ROWS[row]], {(row, "tt"): inside, (row, "ss_m20_3v6_typ"): past}, {}, [])
    assert [(name, missed.name) for name, missed, _ in study.misses()] == [("ss_m20_3v6_typ", row)]
    text = crossings.render(study, "a test run", "study.toml")
    assert "One crossing misses a binding row" in text
    assert f"{past:g} missed" in text
    assert f"{inside:g} missed" not in text


# The reference renderings were written by render_lna.py before the study took a block's name.
@pytest.mark.parametrize("name", sorted(render_lna.cases()))
def test_the_lna_report_renders_as_before(name):
    study, run_text, config, limits = render_lna.cases()[name]
    first, _, expected = (CASES / name).read_text().partition("\n")
    assert first == render_lna.FIRST_LINE
    assert crossings.render(study, run_text, config, limits) == expected
