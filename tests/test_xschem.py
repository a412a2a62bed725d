"""Netlisting the generated symbols with xschem and the kit's xschemrc."""

import shutil
from pathlib import Path

import pytest

from luzprim import catalog, views
from luzprim.xschem import NetlistError, netlist
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair

CASES = Path(__file__).parent / "cases"
TESTBENCH = CASES / "tb_diff_pair.sch"
CELL = "dp_pmos_small"

# Net on each symbol pin in the testbench
NETS = {"da": "outa", "db": "outb", "ga": "ina", "gb": "inb", "s": "tail", "b": "vdd"}


def instance_lines(text, model):
    """Netlist lines that place a subcircuit of the given name."""
    lines = []
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] == model:
            lines.append(line.strip())
    return lines


def pin_ends(symbol_text):
    """Centre of every pin box of a symbol, by pin name."""
    ends = {}
    for line in symbol_text.splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = (float(word) for word in line.split()[2:6])
            name = views.symbol_pins(line)[0]
            ends[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return ends


@pytest.fixture(scope="module")
def small_pair():
    return diff_pair(DiffPairParams(CELL, "sg13_hv_pmos", 4.0, 0.5, 2))


@pytest.fixture(scope="module")
def testbench_netlist(small_pair, tmp_path_factory):
    scratch = tmp_path_factory.mktemp("xschem")
    library = scratch / "views"
    small_pair.write(views_dir=library)
    schematic = scratch / TESTBENCH.name
    shutil.copy(TESTBENCH, schematic)
    return netlist(schematic, library, scratch)


def test_instance_follows_subcircuit_ports(small_pair, testbench_netlist):
    ports, _ = views.parse_subcircuit(small_pair.spice)
    lines = instance_lines(testbench_netlist, CELL)
    assert len(lines) == 1, testbench_netlist
    expected = ["x1"] + [NETS[port] for port in ports] + [CELL]
    assert lines[0].split() == expected, (
        f"pin ends in the symbol: {pin_ends(small_pair.symbol)}\n{testbench_netlist}")


def test_netlist_leaves_subcircuit_to_spice_view(testbench_netlist):
    # An empty .subckt here would shadow the real one once the .spice view is included.
    definitions = [line for line in testbench_netlist.splitlines()
                   if line.split()[:2] == [".subckt", CELL]]
    assert not definitions, testbench_netlist
    includes = [line for line in testbench_netlist.splitlines()
                if line.startswith(".include ") and line.endswith(f"/views/{CELL}.spice")]
    assert len(includes) == 1, testbench_netlist


CELLS = catalog.builders()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_symbol_pins_in_port_order(name):
    # xschem fills @pinlist in the order the pins appear in the symbol
    cell = CELLS[name]()
    ports, _ = views.parse_subcircuit(cell.spice)
    assert views.symbol_pins(cell.symbol) == ports


@pytest.mark.parametrize("name", sorted(CELLS))
def test_symbol_pins_end_at_the_body(name):
    # pin stubs are 20 long, so every pin end lies within 20 of the body outline
    cell = CELLS[name]()
    body = next(line for line in cell.symbol.splitlines() if line.startswith("P 4 5 "))
    points = [float(word) for word in body.split()[3:13]]
    xs, ys = points[0::2], points[1::2]
    outside = {name: (x, y) for name, (x, y) in pin_ends(cell.symbol).items()
               if not (min(xs) - 20 <= x <= max(xs) + 20 and min(ys) - 20 <= y <= max(ys) + 20)}
    assert not outside, f"body {min(xs)}..{max(xs)} x {min(ys)}..{max(ys)}, pins beyond it: {outside}"


def test_missing_symbol_fails_netlist(tmp_path):
    schematic = tmp_path / TESTBENCH.name
    shutil.copy(TESTBENCH, schematic)
    library = tmp_path / "views"
    library.mkdir()
    with pytest.raises(NetlistError, match=f"{CELL}.*IS MISSING"):
        netlist(schematic, library, tmp_path)


# the mirror bench
BENCHES = Path(__file__).parent.parent / "benches"


def test_mirror_bench_wires_the_tail_mirror(tmp_path):
    tail = CELLS["mir_pmos_tail"]()
    library = tmp_path / "views"
    tail.write(views_dir=library)
    text = netlist(BENCHES / "primitives" / "mirror.sch", library, tmp_path)
    lines = instance_lines(text, "mir_pmos_tail")
    # the reference drain feeds the mirror gate, the low-voltage cascode connection
    assert [line.split() for line in lines] == [["x1", "dr", "out", "dr", "gc", "vdd", "vdd", "mir_pmos_tail"]]
    assert "Vout out GND {vdd-headroom}" in text
    assert ".param headroom=1" in text
    assert "Iref dr GND 60u" in text
    assert "print ratio_error_pct" in text
