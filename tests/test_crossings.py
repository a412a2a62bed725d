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
    assert [bench["name"] for bench in config["bench"]] == list(crossings.LNA.benches)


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


# blocks other than the LNA

PTAT_LIMITS = crossings.read_toml(ROOT / "signoff" / "ptat.limits.toml")


def ptat():
    return crossings.plan(ROOT, CASES / "ptat.toml")


def test_the_lna_plan_is_the_study_as_before():
    plan = crossings.plan(ROOT, "signoff/lna.toml")
    assert plan.block is crossings.LNA
    assert plan.rows == crossings.spec_rows(LIMITS)
    assert plan.left_out == ()
    assert crossings.sim_options(plan) == []
    assert plan.extraction == "R/C-extracted"
    assert (plan.block.report, plan.block.folder, plan.block.study) == ("doc/crossings.rst", "build/crossings", "lna_crossings")


def test_a_second_block_takes_its_columns_from_its_own_limits():
    plan = ptat()
    assert plan.block.name == "ptat"
    assert [row.name for row in plan.rows] == ["output_current", "slope", "linearity", "line_regulation", "startup",
                                              "supply_current"]
    entries = {entry["name"]: entry for entry in PTAT_LIMITS["spec"]}
    for row in plan.rows:
        assert (row.figure, row.unit, row.min, row.max) == tuple(entries[row.name].get(key)
                                                                 for key in ("figure", "unit", "min", "max"))
    assert dict(plan.rows[0].at) == {"temp": 27}
    assert plan.left_out == ("mismatch",)
    assert crossings.sim_options(plan) == ["--samples", "0"]
    assert plan.extraction == "C-extracted"
    assert (plan.block.report, plan.block.folder) == ("doc/ptat_crossings.rst", "build/ptat_crossings")

    config = tomllib.loads(crossings.study_config(plan.config, plan.limits, block=plan.block))
    assert [bench["name"] for bench in config["bench"]] == ["dc", "tempco", "line", "startup"]
    assert len(config["corner"]) == 74
    assert config["spice"] == {"options": "reltol=1e-4"}

    inside = {"output_current": 20.1, "slope": 3300, "linearity": 0.5, "line_regulation": 0.4, "startup": 1.5,
              "supply_current": 60}
    figures = {(row.name, name): inside[row.name] for row in plan.rows for _, name in TWO}
    study = crossings.Study(TWO, plan.rows, figures, {}, [], plan.left_out)
    text = crossings.render(study, "a test run", "build/ptat_crossings/ptat_crossings.toml", "signoff/ptat.limits.toml",
                            plan.block, plan.extraction)
    assert text.splitlines()[2] == "Crossing study of the PTAT core"
    assert "we run its ``dc``, ``tempco``, ``line`` and ``startup`` benches once" in text
    assert "on the C-extracted layout" in text
    assert "``signoff sim build/ptat_crossings/ptat_crossings.toml BENCH --samples 0``" in text
    assert "The ``mismatch`` row is judged over mismatch samples" in text
    assert ("``output_current`` row is judged at temp = 27 C at every crossing" in text
            and "the three temperatures of one MOS corner, supply and passive corner give the same current" in text)
    assert "``supply_current`` row is judged at vdd = 3.6 V at every crossing" in text
    assert "     - Output current (uA)\n     - Slope (ppm/K)\n" in text
    assert "     - 20.1\n     - 3300\n     - 0.5\n     - 0.4\n     - 1.5\n     - 60\n" in text
    assert "Every run gave its figures, and every crossing meets every binding row." in text


@pytest.mark.parametrize("name", sorted(crossings.BLOCKS))
def test_every_known_block_has_columns_in_its_limits(name):
    block = crossings.BLOCKS[name]
    rows = crossings.spec_rows(crossings.read_toml(ROOT / "signoff" / f"{name}.limits.toml"), block)
    assert {row.bench for row in rows} == set(block.benches)


def ptat_results(case):
    folder = CASES / case
    log = folder / "dc.out"
    return {"dc": (crossings.read_values(folder / "values.csv"), crossings.read_statuses(folder / "table.md"),
                   log.read_text(), str(log))}


def test_a_bench_run_at_two_conditions_gives_each_row_its_own():
    study = crossings.gather(ptat().rows, TWO, ptat_results("ptat_dc"))
    assert study.figures == {("output_current", "tt"): 20.13412007, ("output_current", "ss_m20_3v6_typ"): 19.48166321,
                             ("supply_current", "tt"): 62.07133514, ("supply_current", "ss_m20_3v6_typ"): 55.4019221}
    assert not study.voided


def test_a_voided_run_at_one_condition_is_listed_with_it():
    plan = ptat()
    study = crossings.gather(plan.rows, TWO, ptat_results("ptat_dc_voided"))
    assert study.voided == {"ss_m20_3v6_typ": [("dc (vdd=3.6)", "ngspice stopped: timestep too small; see build/signoff/"
                                                "ptat_crossings.sim.dc/spec/dc/ss_m20_3v6_typ_vdd_3.6/run.log")]}
    assert study.figures[("output_current", "ss_m20_3v6_typ")] == 19.482
    assert ("supply_current", "ss_m20_3v6_typ") not in study.figures
    assert (study.figures["output_current", "tt"], study.figures["supply_current", "tt"]) == (20.134, 62.071)
    text = crossings.render(study, "a test run", "study.toml", block=plan.block)
    assert "     - dc (vdd=3.6)\n" in text
    assert "     - 19.48\n     -\n     -\n     -\n     -\n     - voided\n" in text


def test_a_run_missing_at_one_condition_fails():
    values, statuses, text, log = ptat_results("ptat_dc")["dc"]
    text = "\n".join(line for line in text.splitlines() if not line.startswith("dc tt vdd=3.6"))
    with pytest.raises(crossings.CrossingError, match="no run of dc at tt vdd=3.6$"):
        crossings.gather(ptat().rows, TWO, {"dc": (values, statuses, text, log)})


@pytest.mark.parametrize("value", [15.999, 24.001])
def test_a_value_just_past_either_bound_is_missed(value):
    row = ptat().rows[0]
    study = crossings.Study(TWO, [row], {(row.name, "tt"): 16.0, (row.name, "ss_m20_3v6_typ"): value}, {}, [])
    assert [(name, missed.name) for name, missed, _ in study.misses()] == [("ss_m20_3v6_typ", "output_current")]
    inside = crossings.Study(TWO, [row], {(row.name, "tt"): 16.0, (row.name, "ss_m20_3v6_typ"): 24.0}, {}, [])
    assert inside.misses() == []


@pytest.mark.parametrize("first, second", [(17.0, 23.5), (23.5, 17.0)])
def test_the_worst_of_a_two_sided_row_is_the_nearer_bound(first, second):
    row = ptat().rows[0]
    study = crossings.Study(TWO, [row], {(row.name, "tt"): first, (row.name, "ss_m20_3v6_typ"): second}, {}, [])
    name, value, margin = study.worst(row)
    assert (value, margin) == (23.5, pytest.approx(0.5))
    assert name == ("tt" if first == 23.5 else "ss_m20_3v6_typ")


@pytest.mark.parametrize("path, words", [
    ("nokit_bandgap.toml", "no crossing study for a block nokit_bandgap"),
    ("no_line/ptat.toml", "has no bench line"),
    ("garbled/ptat.toml", "cannot read"),
    ("bench_not_table/ptat.toml", r"not \[\[bench\]\] tables"),
    ("no_limits/ptat.toml", "nokit_ptat.limits.toml: cannot read"),
])
def test_a_block_the_study_cannot_take_fails(path, words):
    with pytest.raises(crossings.CrossingError, match=words):
        crossings.plan(ROOT, CASES / path)


def test_a_bench_that_serves_no_row_fails():
    block = crossings.Block("ptat", "the PTAT core", ("dc", "nokit_sweep"), "doc/x.rst", "build/x")
    with pytest.raises(crossings.CrossingError, match="no row .* from the bench nokit_sweep"):
        crossings.spec_rows(PTAT_LIMITS, block)


def test_an_unknown_block_fails_before_anything_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "crossings.rst"
    block = str((CASES / "nokit_bandgap.toml").relative_to(ROOT))
    assert main(["crossings", "--block", block, "--out", str(tmp_path), "--run", "a test run", "--output", str(report)]) == 1
    assert "no crossing study for a block nokit_bandgap, only for lna, ptat, ring_oscillator, frontend" in capsys.readouterr().err
    assert not report.exists()
    assert list(tmp_path.iterdir()) == []
