"""The drop on a block's supply routes from each supply pin to every device source, read from its extracted netlist."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from luzprim import ngspice

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")
VOLTAGE = re.compile(r"^v\((?P<node>[^)]+)\)\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)


class SupplyError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    device: str         # instance name in the netlist
    net: str            # the supply net
    node: str           # the piece of the net at the device's source
    terminals: tuple    # drain, gate, source and body as the netlist names them
    model: str


def lines_of(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SupplyError(f"a continuation line opens the netlist: {stripped!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, cell):
    """The ports and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise SupplyError(f"the netlist defines {cell} twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise SupplyError(f"the netlist has no subcircuit {cell}")
    if inside:
        raise SupplyError(f"the subcircuit {cell} has no .ends")
    return ports, body


def on_net(node, net):
    """Whether a node is the net itself or, in an R/C-extracted netlist, one of its pieces (NET__N)."""
    return node == net or node.startswith(net + "__")


def sources(text, cell, nets):
    """Every MOS source on each supply net: {net: [Source]}.

    A device with both drain and source on the one net, such as a dummy, carries no current and is
    left out. Either of drain and source may be the one on the net, since extraction does not keep
    their order.
    """
    ports, body = subcircuit(text, cell)
    found = {net: [] for net in nets}
    for net in nets:
        if net not in ports:
            raise SupplyError(f"{cell} has no port {net}")
    for words in body:
        if words[0][0].upper() not in "XM":
            continue
        if len(words) < 6:
            raise SupplyError(f"{' '.join(words)!r} is not a device line")
        model = words[5]
        if model not in MOS:
            continue
        drain, gate, source, bulk = words[1:5]
        for net in nets:
            ends = [node for node in (drain, source) if on_net(node, net)]
            if len(ends) == 1:
                found[net].append(Source(words[0], net, ends[0], (drain, gate, source, bulk), model))
    for net, entries in found.items():
        if not entries:
            raise SupplyError(f"no MOS source of {cell} is on {net}")
    return found


def bench_circuit(text, cell, instance):
    """A bench deck's circuit without its control block, its end and its copy of the cell.

    Returns the lines and the bench node on each port of the cell's instance.
    """
    kept, control, connection = [], False, None
    for line in text.splitlines()[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control or keyword == ".end":
            continue
        elif keyword == ".include" and Path(words[-1].strip("'\"")).name == f"{cell}.spice":
            continue
        else:
            if words and words[0].lower() == instance.lower():
                if words[-1] != cell:
                    raise SupplyError(f"the bench's {instance} is a {words[-1]}, not a {cell}")
                connection = words[1:-1]
            kept.append(line)
    if control:
        raise SupplyError("the bench's control block has no .endc")
    if connection is None:
        raise SupplyError(f"the bench has no instance {instance}")
    return kept, connection


def deck(bench, cell, instance, header, netlist, found):
    """An operating point of the bench on the netlist, printing each pin and every source's piece."""
    ports, _body = subcircuit(Path(netlist).read_text(), cell)
    circuit, connection = bench_circuit(bench, cell, instance)
    if len(connection) != len(ports):
        raise SupplyError(f"the bench connects {len(connection)} nodes to {cell}, which has {len(ports)} ports")
    pins = dict(zip(ports, connection))
    probes = [pins[net] for net in found if pins[net].lower() not in GROUND]
    probes += sorted({f"{instance}.{entry.node}" for entries in found.values() for entry in entries
                      if entry.node != entry.net})
    lines = [f"* supply drop of {cell} from its pins to every MOS source", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", *circuit, ".control", "set num_threads=1", "op"]
    lines += [f"print v({probe})" for probe in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), pins


def read_voltages(output):
    """Every v(NODE) = VALUE line of an ngspice run, by node in lower case."""
    found = {}
    for line in output.splitlines():
        match = VOLTAGE.match(line.strip())
        if match:
            try:
                value = float(match.group("value"))
            except ValueError as error:
                raise SupplyError(f"{line.strip()!r} does not end in a number") from error
            if not math.isfinite(value):
                raise SupplyError(f"{line.strip()!r} is not finite")
            found[match.group("node").lower()] = value
    return found


def drops(found, pins, instance, voltages):
    """Each source's drop from its pin in mV, as a positive number whichever way the current flows.

    Returns {net: [(drop_mv, Source)]}.
    """
    result = {}
    for net, entries in found.items():
        pin = pins[net].lower()
        if pin in GROUND:
            reference = 0.0
        elif pin in voltages:
            reference = voltages[pin]
        else:
            raise SupplyError(f"no voltage of the pin {net} (node {pins[net]})")
        result[net] = []
        for entry in entries:
            if entry.node == entry.net:
                value = reference
            else:
                node = f"{instance}.{entry.node}".lower()
                if node not in voltages:
                    raise SupplyError(f"no voltage of {node}, the source of {entry.device}")
                value = voltages[node]
            result[net].append((1000 * abs(reference - value), entry))
    return result


def worst(entries):
    """The largest drop and its source; the first listed wins a tie."""
    if not entries:
        raise SupplyError("no sources to judge")
    best = entries[0]
    for entry in entries[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


def over(worst_by_net, limit_mv):
    """The nets whose worst drop is above the limit, as messages."""
    return [f"{net}: {drop:.3f} mV at {entry.device} (source {entry.node}) is above {limit_mv:g} mV"
            for net, (drop, entry) in worst_by_net.items() if drop > limit_mv]


def simulate(text, folder, name="supply"):
    """One ngspice run in folder; returns its output. A missing tool, an error or a time-out raises."""
    return ngspice.batch(text, folder, name, SupplyError)


def measure(bench, cell, instance, nets, header, netlist, folder):
    """The worst drop on each net at one corner: {net: (drop_mv, Source)}, with every source's drop."""
    text = Path(netlist).read_text()
    found = sources(text, cell, nets)
    deck_text, pins = deck(Path(bench).read_text(), cell, instance, header, netlist, found)
    voltages = read_voltages(simulate(deck_text, folder))
    every = drops(found, pins, instance, voltages)
    return {net: worst(entries) for net, entries in every.items()}, every


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luzprim.supply",
                                     description="print the worst drop from each supply pin to a MOS source")
    parser.add_argument("--bench", required=True, help="a bench deck that instantiates the cell and feeds it")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--nets", nargs="+", default=["vdd", "vss"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and parameters")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the extracted cell")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/supply"))
    parser.add_argument("--limit-mv", type=float, help="fail when a worst drop is above this")
    arguments = parser.parse_args(argv)
    try:
        for name in ("header", "netlist", "bench"):
            value = getattr(arguments, name)
            if not value or not Path(value).is_file():
                raise SupplyError(f"no {name} file {value!r}")
        worst_by_net, every = measure(arguments.bench, arguments.cell, arguments.instance, arguments.nets,
                                      arguments.header, arguments.netlist, arguments.folder)
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    for net, (drop, entry) in worst_by_net.items():
        drain, gate, source, bulk = entry.terminals
        print(f"{net}: {len(every[net])} sources, the worst {entry.device} ({entry.model}, d {drain}, g {gate}, "
              f"s {source}, b {bulk})")
        print(f"{net}_drop_mv = {drop:.4f}")
    if arguments.limit_mv is not None:
        failures = over(worst_by_net, arguments.limit_mv)
        for failure in failures:
            print(f"supply: {failure}", file=sys.stderr)
        if failures:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
