from pathlib import Path

import pytest

from luzprim import offset
from luzprim.cli import main

CASES = Path(__file__).parent / "cases" / "offset"


def test_sigma_from_the_three_sigma_pair():
    # the tt pair was checked against the 40 samples' own logs: sample sigma 0.32019 mV
    spread, samples = offset.sigma(CASES / "values.csv", "schematic")
    assert spread == pytest.approx(0.32019, abs=1e-5)
    assert samples == 40
    assert offset.sigma(CASES / "values.csv", "layout")[0] == pytest.approx(0.5)
    assert offset.sigma(CASES / "values.csv", "schematic", "slow")[0] == pytest.approx(0.29531, abs=1e-5)


@pytest.mark.parametrize("name, netlist, corner, words", [
    ("missing.csv", "schematic", "tt", "cannot read"),
    ("no_columns.csv", "schematic", "tt", "no values with the columns"),
    ("one_value.csv", "schematic", "tt", "1 values"),
    ("not_a_number.csv", "schematic", "tt", "not a number"),
    ("unparsed_where.csv", "schematic", "tt", "no 3-sigma pair"),
    ("values.csv", "layout", "slow", "0 values"),
    ("values.csv", "nokit", "tt", "0 values"),
])
def test_unreadable_values_fail(name, netlist, corner, words):
    with pytest.raises(offset.OffsetError, match=words):
        offset.sigma(CASES / name, netlist, corner)


@pytest.mark.parametrize("first, second, agree", [(1.0, 1.5, True), (1.0, 1.5001, False), (2.0, 1.0, False)])
def test_factor_in_both_orders(first, second, agree):
    assert offset.compare(first, second)[0] is agree
    assert offset.compare(second, first)[0] is agree
    assert offset.compare(first, second)[1] == pytest.approx(max(first, second) / min(first, second))


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_a_sigma_that_is_no_spread_fails(value):
    with pytest.raises(offset.OffsetError, match="not a positive number"):
        offset.compare(value, 1.0)
    with pytest.raises(offset.OffsetError, match="not a positive number"):
        offset.compare(1.0, value)


def test_command_exits_on_the_verdict(capsys):
    values = str(CASES / "values.csv")
    # 0.320 against 0.5 mV is a factor of 1.56
    assert main(["offset", "--schematic", values, "--extracted", values]) == 1
    assert "do not agree" in capsys.readouterr().out
    assert main(["offset", "--schematic", values, "--extracted", values, "--netlist", "schematic"]) == 0
    assert main(["offset", "--schematic", str(CASES / "missing.csv"), "--extracted", values]) == 1
