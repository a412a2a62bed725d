import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from luzprim import kit, supply

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supply"
LIMIT_MV = 5


def header(folder, vdd=3.3):
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / "header.spice"
    path.write_text(f"* tt\n.lib {models}/cornerMOShv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                    f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd={vdd}\n")
    return path


def source(device, node, net="vdd"):
    return supply.Source(device, net, node, ("d", "g", node, net), "sg13_hv_pmos")


# reading the netlist

def test_sources_on_each_net_without_the_dummies():
    found = supply.sources((CASES / "over.spice").read_text(), "blk", ["vdd", "vss"])
    assert [(entry.device, entry.node) for entry in found["vdd"]] == [("X0", "vdd__t1")]
    assert [(entry.device, entry.node) for entry in found["vss"]] == [("X2", "vss__t1")]


def test_a_source_written_as_the_drain_is_found():
    text = ".subckt blk vdd vss\nX5 vdd__t4 g d vdd sg13_hv_pmos w=1u l=1u\n.ends\n"
    found = supply.sources(text, "blk", ["vdd"])
    assert [(entry.device, entry.node) for entry in found["vdd"]] == [("X5", "vdd__t4")]


def test_a_piece_of_another_net_with_the_same_start_is_not_on_the_net():
    assert supply.on_net("vdd__t1", "vdd")
    assert supply.on_net("vdd", "vdd")
    assert not supply.on_net("vddio__t1", "vdd")
    assert not supply.on_net("xvdd__t1", "vdd")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "has no .ends"),
    ("truncated.spice", "is not a device line"),
])
def test_a_garbled_netlist_fails(name, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.sources((CASES / name).read_text(), "blk", ["vdd", "vss"])


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(supply.SupplyError, match="no subcircuit blk"):
        supply.sources("", "blk", ["vdd"])
    with pytest.raises(supply.SupplyError, match="no subcircuit blk"):
        supply.sources((CASES / "over.spice").read_text().replace("blk", "nokit"), "blk", ["vdd"])


def test_a_net_without_a_source_fails():
    text = ".subckt blk vdd vss\nX1 vdd__t2 g vdd__t2 vdd sg13_hv_pmos w=1u l=1u\n.ends\n"
    with pytest.raises(supply.SupplyError, match="no MOS source of blk is on vdd"):
        supply.sources(text, "blk", ["vdd"])


def test_a_net_that_is_not_a_port_fails():
    with pytest.raises(supply.SupplyError, match="no port vcc"):
        supply.sources((CASES / "over.spice").read_text(), "blk", ["vcc"])


def test_the_bench_without_its_instance_fails():
    with pytest.raises(supply.SupplyError, match="no instance xdut"):
        supply.bench_circuit("* title\nV1 a 0 1\n.end\n", "blk", "xdut")


# reading the run

def test_voltages_that_are_not_numbers_fail():
    assert supply.read_voltages("v(xdut.vdd__t1) = 3.2949e+00\nnoise = 1\n") == {"xdut.vdd__t1": 3.2949}
    with pytest.raises(supply.SupplyError, match="does not end in a number"):
        supply.read_voltages("v(xdut.vdd__t1) = 3.29.4\n")
    with pytest.raises(supply.SupplyError, match="not finite"):
        supply.read_voltages("v(xdut.vdd__t1) = nan\n")


def test_a_missing_voltage_fails():
    found = {"vdd": [source("X0", "vdd__t1")]}
    with pytest.raises(supply.SupplyError, match="no voltage of xdut.vdd__t1"):
        supply.drops(found, {"vdd": "vdd"}, "xdut", {"vdd": 3.3})
    with pytest.raises(supply.SupplyError, match="no voltage of the pin vdd"):
        supply.drops(found, {"vdd": "vdd"}, "xdut", {"xdut.vdd__t1": 3.29})


def test_drops_are_positive_on_either_supply():
    found = {"vdd": [source("X0", "vdd__t1")], "vss": [source("X2", "vss__t1", "vss")]}
    result = supply.drops(found, {"vdd": "vdd", "vss": "GND"}, "xdut",
                          {"vdd": 3.3, "xdut.vdd__t1": 3.296, "xdut.vss__t1": 0.002})
    assert result["vdd"][0][0] == pytest.approx(4.0)
    assert result["vss"][0][0] == pytest.approx(2.0)


def test_the_worst_source_in_either_order():
    low, high = (1.25, source("X0", "vdd__t1")), (4.5, source("X1", "vdd__t2"))
    assert supply.worst([low, high]) is high
    assert supply.worst([high, low]) is high
    with pytest.raises(supply.SupplyError):
        supply.worst([])


def test_just_past_the_limit_fails_and_just_within_passes():
    entry = source("X0", "vdd__t1")
    assert supply.over({"vdd": (5.001, entry)}, LIMIT_MV) == [
        "vdd: 5.001 mV at X0 (source vdd__t1) is above 5 mV"]
    assert supply.over({"vdd": (4.999, entry)}, LIMIT_MV) == []


# the command on a case with known drops

def command(tmp_path, netlist, *extra):
    arguments = [sys.executable, "-m", "luzprim.supply", "--bench", str(CASES / "bench.spice"), "--cell", "blk",
                 "--header", str(header(tmp_path)), "--netlist", str(netlist), "--folder", str(tmp_path / "run"),
                 *extra]
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+_drop_mv) = (\S+)$", output, re.MULTILINE)}


def test_the_drop_equals_the_current_times_the_resistance(tmp_path):
    # The ideal sources set 1 mA through 5.05 ohm on vdd and 0.5 mA through 4 ohm on vss.
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    run = command(tmp_path, CASES / "over.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run.stdout)
    assert found["vdd_drop_mv"] == pytest.approx(5.05, abs=0.01)
    assert found["vss_drop_mv"] == pytest.approx(2.0, abs=0.01)


def test_the_command_fails_just_past_its_limit(tmp_path):
    run = command(tmp_path, CASES / "over.spice", "--limit-mv", str(LIMIT_MV))
    assert run.returncode == 1, run.stdout + run.stderr
    assert "vdd: 5.050 mV at X0" in run.stderr
    run = command(tmp_path, CASES / "within.spice", "--limit-mv", str(LIMIT_MV))
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures(run.stdout)["vdd_drop_mv"] == pytest.approx(4.95, abs=0.01)


@pytest.mark.parametrize("netlist", ["missing.spice", "garbled.spice", "truncated.spice"])
def test_the_command_fails_on_a_missing_or_garbled_netlist(tmp_path, netlist):
    run = command(tmp_path, CASES / netlist)
    assert run.returncode == 2, run.stdout + run.stderr
    assert "_drop_mv" not in run.stdout


# the LNA after extraction

def nodal_drops(text, cell, net, currents):
    """Each piece's drop in mV from a DC solve of the net's extracted resistors with the given currents drawn."""
    _ports, body = supply.subcircuit(text, cell)
    resistors = [(words[1], words[2], float(words[3])) for words in body
                 if words[0][0].upper() == "R" and supply.on_net(words[1], net) and supply.on_net(words[2], net)]
    nodes = sorted({node for first, second, _value in resistors for node in (first, second)} - {net})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        for one, other in ((first, second), (second, first)):
            if one in index:
                conductance[index[one], index[one]] += 1 / value
                if other in index:
                    conductance[index[one], index[other]] -= 1 / value
    drawn = np.zeros(len(nodes))
    for node, current in currents.items():
        drawn[index[node]] += current
    return dict(zip(nodes, 1000 * np.abs(np.linalg.solve(conductance, -drawn))))


def ammeters(text, cell, found):
    """The netlist with a 0 V source in series with every supply source, named by device."""
    _ports, body = supply.subcircuit(text, cell)
    by_device = {entry.device: entry for entries in found.values() for entry in entries}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in by_device:
            entry = by_device[words[0]]
            position = words.index(entry.node, 1)
            words[position] = f"{entry.node}_{words[0]}"
            lines += [" ".join(words), f"Vam_{words[0]} {entry.node} {entry.node}_{words[0]} 0"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_lna_supply_drop_after_extraction(extracted_lna):
    """The worst drop at tt from each pin to a MOS source, and a second method for it.

    The second method runs the same bench with a 0 V source in series with every supply source,
    and solves the extracted resistors of each net for those currents alone.
    """
    netlist = extracted_lna
    folder = netlist.parent
    bench = ROOT / "build" / "benches" / "dc.spice"
    assert bench.is_file(), f"{bench} is missing; run make first"
    worst_by_net, every = supply.measure(bench, "lna", "xdut", ["vdd", "vss"], header(folder), netlist,
                                         folder / "run")
    for net, (drop, entry) in worst_by_net.items():
        print(f"{net}: worst {drop:.3f} mV at {entry.device} ({entry.terminals})")
    assert supply.over(worst_by_net, LIMIT_MV) == []

    text = netlist.read_text()
    found = {net: [entry for _drop, entry in entries] for net, entries in every.items()}
    metered = folder / "metered.spice"
    metered.write_text(ammeters(text, "lna", found))
    deck, _pins = supply.deck(bench.read_text(), "lna", "xdut", header(folder), metered, found)
    probes = "".join(f"print i(v.xdut.vam_{entry.device})\n" for entries in found.values() for entry in entries)
    output = supply.simulate(deck.replace("op\n", "op\n" + probes), folder / "metered")
    currents = {name.lower(): float(value) for name, value in
                re.findall(r"^i\(v\.xdut\.vam_(\w+)\) = (\S+)$", output, re.MULTILINE)}
    for net, entries in every.items():
        drawn = {}
        for _drop, entry in entries:
            drawn[entry.node] = drawn.get(entry.node, 0.0) + currents[entry.device.lower()]
        solved = nodal_drops(text, "lna", net, drawn)
        simulated_worst = worst_by_net[net][0]
        solved_worst = max(solved[entry.node] for _drop, entry in entries)
        print(f"{net}: {simulated_worst:.3f} mV from the run, {solved_worst:.3f} mV from the resistors")
        assert solved_worst == pytest.approx(simulated_worst, rel=0.02)
