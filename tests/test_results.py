import pytest

from luzprim import results
from luzprim.results import ResultsError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


def test_rows_with_an_escaped_bar(tmp_path):
    path = write(tmp_path, HEADER + "| offset, \\|mean\\| + 3 sigma | at most 6 | 1.2 | mV | fast | -1.2 | 0.9 | met |\n"
                 "| area | at most 40000 |  | um2 |  |  |  | not measured |\n")
    rows = results.read_table(path)
    assert rows[0][0] == "offset, |mean| + 3 sigma"
    assert rows[1][2] == ""
    page = results.render(rows, "a run")
    assert page.startswith(".. written by luzprim.results")
    assert "The figures come from a run." in page
    assert "   * - offset, |mean| + 3 sigma" in page
    assert page.count("   * - ") == 3


@pytest.mark.parametrize("text, words", [
    ("", "no rows"),
    (HEADER, "no rows"),
    ("| Row | Limit |\n|---|---|\n| a | b |\n", "columns"),
    (HEADER + "| a | b | c |\n", "3 cells"),
    (HEADER + "a | b | c | d | e | f | g | h\n", "not a table row"),
])
def test_garbled_tables_fail(tmp_path, text, words):
    with pytest.raises(ResultsError, match=words):
        results.read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ResultsError, match="cannot read"):
        results.read_table(tmp_path / "absent.md")


def test_a_run_must_be_named():
    with pytest.raises(ResultsError, match="named"):
        results.render([], "  ")


# figures at each corner
VALUES = ("row,where,value,unit,netlist\n"
          "gain,tt,23.7,dB,layout\ngain,slow,21.9,dB,layout\n"
          "supply_current,fast vdd=3.3,1.2,mA,layout\n"
          "offset,\"tt, 3sigma of 40 samples\",-1.0,mV,layout\noffset,\"tt, 3sigma of 40 samples\",1.2,mV,layout\n"
          "cmrr,tt sample 1,90,dB,layout\ncmrr,tt sample 2,83,dB,layout\n"
          "area,the bounding box of lna,30606,um2,layout\n")


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    table, units = results.by_corner(results.read_values(path))
    assert table["gain"] == {"tt": "23.7", "slow": "21.9"}
    assert table["supply_current"] == {"fast": "1.2"}
    assert table["offset"] == {"tt": "1.2"}
    assert table["cmrr"] == {"tt": "83 to 90"}
    assert "area" not in table
    assert units["cmrr"] == "dB"


def test_offset_pair_in_both_orders(tmp_path):
    for pair in ((-1.3, 1.2), (1.2, -1.3)):
        values = [("offset", "tt, 3sigma of 40 samples", value, "mV") for value in pair]
        assert results.by_corner(values)[0]["offset"]["tt"] == "1.3"


@pytest.mark.parametrize("values, words", [
    ([("gain", "tt", 1.0, "dB"), ("gain", "tt", 2.0, "dB")], "2 values"),
    ([("offset", "tt, 3sigma of 40 samples", 1.0, "mV")], "1 values"),
])
def test_corner_with_the_wrong_count_fails(values, words):
    with pytest.raises(ResultsError, match=words):
        results.by_corner(values)


@pytest.mark.parametrize("text, words", [
    ("", "cannot read|no values"),
    ("row,where\ngain,tt\n", "no values"),
    ("row,where,value,unit\ngain,tt,fast,dB\n", "not a number"),
])
def test_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultsError, match=words):
        results.read_values(path)
    with pytest.raises(ResultsError, match="cannot read"):
        results.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("limit, worst, distance", [
    ("at least 20", "21.5", 1.5), ("at least 20", "19.99", -0.01),
    ("at most 1.5", "1.2", 0.3), ("at most 1.5", "1.51", -0.01),
    ("at least -6, at most 6", "1.2", 4.8), ("at least -6, at most 6", "-1.2", 4.8),
    ("at least -6, at most 6", "6.01", -0.01), ("at least -6, at most 6", "-6.01", -0.01),
])
def test_margin_on_either_side_of_a_limit(limit, worst, distance):
    assert results.margin(limit, worst)[0] == pytest.approx(distance)


@pytest.mark.parametrize("limit, worst", [("about 20", "21"), ("", "21"), ("at least 20", "high")])
def test_unreadable_limit_or_worst_fails(limit, worst):
    with pytest.raises(ResultsError):
        results.margin(limit, worst)


def test_page_with_corners_and_margins(tmp_path):
    rows = [("gain", "at least 20", "21.9", "dB", "slow", "21.9", "23.7", "met"),
            ("area", "at most 40000", "", "um2", "", "", "", "not measured")]
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    page = results.render_corners(rows, results.read_values(path), "a run")
    assert "     - slow_mos_fast_passives" in page
    assert "     - 1.9 (9.5 %)" in page
    assert page.count(".. list-table::") == 3
