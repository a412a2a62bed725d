"""Netlisting the generated symbols with xschem and the kit's xschemrc."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from luzprim import catalog, views
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair

CASES = Path(__file__).parent / "cases"
TESTBENCH = CASES / "tb_diff_pair.sch"
CELL = "dp_pmos_small"

# Net on each symbol pin in the testbench
NETS = {"da": "outa", "db": "outb", "ga": "ina", "gb": "inb", "s": "tail", "b": "vdd"}


class NetlistError(Exception):
    pass


def netlist(schematic, library, scratch):
    """SPICE netlist of a schematic, with the symbols in library ahead of the kit's."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")

    # Batch xschem can exit 1 without a netlist when HOME has no .xschem, and CI runs
    # with an empty HOME. The kit's xschemrc sources files from $PDK_ROOT/$PDK, so PDK
    # is pinned in case the shell names another kit.
    home = scratch / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")

    output = scratch / "netlist"
    log = scratch / "xschem.log"
    target = output / f"{schematic.stem}.spice"
    # undo_type memory keeps many xschem runs started in the same second from failing
    tcl = f"set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{library}}}"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "-o", str(output), "-N", target.name, "-l", str(log),
               "--tcl", tcl, str(schematic)]
    result = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    log_text = log.read_text(errors="replace") if log.exists() else ""
    report = f"{' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}{log_text}"

    # exit 10 can come with a usable netlist, so the netlist and the log decide
    if result.returncode not in (0, 10):
        raise NetlistError(f"xschem failed\n{report}")
    if not target.is_file():
        raise NetlistError(f"xschem wrote no netlist\n{report}")
    text = target.read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    missing += [line.strip() for line in log_text.splitlines() if "Symbol not found" in line]
    if missing:
        raise NetlistError("missing symbols:\n" + "\n".join(missing) + f"\n{report}")
    if "Tcl_AppInit() error" in log_text:
        raise NetlistError(f"the xschemrc did not run to its end\n{report}")
    return text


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


@pytest.mark.parametrize("params", catalog.DIFF_PAIRS, ids=lambda params: params.name)
def test_symbol_pins_in_port_order(params):
    # xschem fills @pinlist in the order the pins appear in the symbol
    cell = diff_pair(params)
    ports, _ = views.parse_subcircuit(cell.spice)
    assert views.symbol_pins(cell.symbol) == ports


@pytest.mark.parametrize("params", catalog.DIFF_PAIRS, ids=lambda params: params.name)
def test_symbol_pins_end_at_the_body(params):
    # pin stubs are 20 long, so every pin end lies within 20 of the body outline
    cell = diff_pair(params)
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
