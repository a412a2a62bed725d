from pathlib import Path

import pytest

from luzprim import views

CASES = Path(__file__).parent / "cases" / "views"


def read(name):
    return (CASES / name).read_text()


# subcircuit reader
def test_good_subcircuit_gives_ports_and_instances():
    ports, instances = views.parse_subcircuit(read("good.spice"))
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    assert [instance.name for instance in instances] == ["MA1", "MB1", "MD1"]
    first = instances[0]
    assert first.model == "sg13_hv_pmos"
    assert first.nets == ("da", "ga", "s", "b")
    assert dict(first.params) == {"w": "4u", "l": "0.4u", "ng": "1", "m": "1"}


def test_subcircuit_without_ports_or_instances():
    assert views.parse_subcircuit(read("no_ports.spice")) == ([], [])


def test_instance_with_one_net_and_a_model():
    ports, instances = views.parse_subcircuit(read("one_net.spice"))
    assert ports == ["da"]
    assert instances[0].nets == ("da",)
    assert instances[0].model == "sg13_hv_pmos"


@pytest.mark.parametrize("case, words", [
    ("no_subckt.spice", "no complete .subckt"),
    ("instance_outside.spice", "line 1: an instance outside .subckt"),
    ("unreadable_line.spice", "line 3: cannot read"),
    ("no_ends.spice", "no complete .subckt"),
    ("ends_first.spice", "line 1: .ends without .subckt"),
    ("second_subckt.spice", "line 2: a second .subckt"),
    ("unnamed_subckt.spice", "line 1: .subckt without a name"),
    ("no_model.spice", "line 2: instance XMA1 has no model"),
])
def test_garbled_subcircuit_is_refused(case, words):
    with pytest.raises(ValueError) as error:
        views.parse_subcircuit(read(case))
    assert words in str(error.value)


def test_empty_text_is_refused():
    with pytest.raises(ValueError):
        views.parse_subcircuit("")


# writer and reader agree
def test_written_subcircuit_reads_back():
    instances = [
        views.mos("MA1", "sg13_hv_nmos", "da", "ga", "s", "b", 4000, 450),
        views.mos("MB1", "sg13_hv_nmos", "db", "gb", "s", "b", 4000, 450),
    ]
    text = views.subcircuit("pair", ["da", "db", "ga", "gb", "s", "b"], instances, "a test")
    assert text.splitlines()[0].startswith("* pair: written by a test")
    assert views.parse_subcircuit(text) == (["da", "db", "ga", "gb", "s", "b"], instances)


# symbol writer
def test_symbol_keeps_pin_order_on_every_side():
    pins = [("in", "left"), ("out", "right"), ("vdd", "top"), ("vss", "bottom"), ("bias", "left")]
    text = views.symbol("cell", pins, "a test")
    assert views.symbol_pins(text) == ["in", "out", "vdd", "vss", "bias"]
    assert "written by a test" in text.splitlines()[0]


@pytest.mark.parametrize("side", ["middle", "", None, "Left"])
def test_symbol_refuses_a_pin_with_an_unknown_side(side):
    with pytest.raises(ValueError) as error:
        views.symbol("cell", [("in", "left"), ("out", side)], "a test")
    assert "out" in str(error.value)
