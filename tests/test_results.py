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
