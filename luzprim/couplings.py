"""Coupling capacitances of an extracted differential pair, and how well its twins match."""

import math
import re
from pathlib import Path
from typing import NamedTuple

GENERATOR = "luzprim.couplings"
COMMAND = "python -m luzprim couplings"

# Two figures agree within 10 % of the smaller one or 0.3 fF, whichever is larger.
TOLERANCE = 0.10
FLOOR_FF = 0.3

# A zeptofarad of slack absorbs the rounding of the subtraction, so 1.0 against
# 1.3 fF still sits on the limit and not just past it.
SLACK_FF = 1e-6

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class CouplingError(ValueError):
    pass


class Netlist(NamedTuple):
    name: str
    ports: tuple
    capacitance: dict   # frozenset of two net names to fF


class Twin(NamedTuple):
    name: str
    side_a: tuple       # two nets
    side_b: tuple


class Comparison(NamedTuple):
    twin: Twin
    side_a: float       # fF
    side_b: float       # fF
    ratio: float        # larger over smaller, inf when only one is zero
    agrees: bool


def farads(text):
    """A SPICE number with an optional scale suffix, in farads."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise CouplingError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    if not math.isfinite(value):
        raise CouplingError(f"{text!r} is not finite")
    return value


def _logical_lines(text, path):
    """Source lines with continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # ngspice reads " $" as the start of an inline comment, and Magic writes
        # "$ **FLOATING" after some capacitors.
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise CouplingError(f"{path}: line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def read_netlist(path):
    """Subcircuit name, ports and the total capacitance between each pair of nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: cannot read the netlist ({error})") from error

    name = None
    ports = ()
    ended = False
    capacitance = {}
    for number, line in _logical_lines(text, path):
        where = f"{path}: line {number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()

        # subcircuit frame
        if keyword == ".subckt":
            if name is not None:
                raise CouplingError(f"{where}: a second .subckt")
            if len(words) < 2:
                raise CouplingError(f"{where}: .subckt without a name")
            name, ports = words[1], tuple(words[2:])
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise CouplingError(f"{where}: .ends without an open .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise CouplingError(f"{where}: {line!r} does not close .subckt {name}")
            ended = True
            continue
        if keyword[0] not in "xrc":
            raise CouplingError(f"{where}: cannot classify {line!r}")
        if name is None or ended:
            raise CouplingError(f"{where}: {words[0]} lies outside the .subckt")

        # capacitors
        if keyword[0] == "c":
            if len(words) != 4:
                raise CouplingError(f"{where}: capacitor {words[0]} needs two nets and a value, got {line!r}")
            first, second, value = words[1:]
            if first == second:
                raise CouplingError(f"{where}: capacitor {words[0]} has both ends on {first}")
            try:
                femtofarads = farads(value) * 1e15
            except CouplingError as error:
                raise CouplingError(f"{where}: capacitor {words[0]}: {error}") from error
            if femtofarads < 0:
                raise CouplingError(f"{where}: capacitor {words[0]} is negative ({value})")
            key = frozenset((first, second))
            capacitance[key] = capacitance.get(key, 0.0) + femtofarads

    if name is None or not ended:
        raise CouplingError(f"{path}: no complete .subckt (a .subckt line and its .ends)")
    if not capacitance:
        raise CouplingError(f"{path}: .subckt {name} holds no capacitor")
    return Netlist(name, ports, capacitance)


def twins(sources):
    """The pairs of couplings that a symmetric layout of a differential pair makes equal."""
    if sources == "shared":
        source_a = source_b = "s"
    elif sources == "separate":
        source_a, source_b = "sa", "sb"
    else:
        raise CouplingError(f"sources {sources!r} is neither 'shared' nor 'separate'")
    return (
        Twin("drain to other gate", ("da", "gb"), ("db", "ga")),
        Twin("drain to own gate", ("da", "ga"), ("db", "gb")),
        Twin("drain to body", ("da", "b"), ("db", "b")),
        Twin("drain to source", ("da", source_a), ("db", source_b)),
        Twin("gate to body", ("ga", "b"), ("gb", "b")),
        Twin("gate to source", ("ga", source_a), ("gb", source_b)),
    )


def _figure(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CouplingError(f"figure {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise CouplingError(f"figure {value!r} fF must be finite and at least 0")
    return float(value)


def ratio(first, second):
    """Larger over smaller, 1 when both are zero and inf when only one is."""
    smaller, larger = sorted((_figure(first), _figure(second)))
    if smaller == 0:
        return 1.0 if larger == 0 else math.inf
    return larger / smaller


def agree(first, second):
    """Whether two figures in fF agree under the 10 % or 0.3 fF rule."""
    smaller, larger = sorted((_figure(first), _figure(second)))
    return larger - smaller <= max(TOLERANCE * smaller, FLOOR_FF) + SLACK_FF


def compare(netlist, sources):
    """Both figures of each twin of the pair, their ratio and whether they agree."""
    if not netlist.capacitance:
        raise CouplingError(f"{netlist.name}: holds no capacitor, so a missing coupling cannot count as 0 fF")
    results = []
    for twin in twins(sources):
        for net in twin.side_a + twin.side_b:
            if net not in netlist.ports:
                raise CouplingError(f"{netlist.name}: twin {twin.name!r} names {net!r}, "
                                    f"which is not a port ({' '.join(netlist.ports) or 'no ports'})")

        # Magic writes every coupling at cthresh 0, so a pair without a line has none.
        side_a = netlist.capacitance.get(frozenset(twin.side_a), 0.0)
        side_b = netlist.capacitance.get(frozenset(twin.side_b), 0.0)
        results.append(Comparison(twin, side_a, side_b, ratio(side_a, side_b), agree(side_a, side_b)))
    return results


def worst(results):
    """The cell and comparison with the greatest ratio, the first of any tie."""
    found = None
    for cell, comparisons in results:
        for comparison in comparisons:
            if found is None or comparison.ratio > found[1].ratio:
                found = (cell, comparison)
    if found is None:
        raise CouplingError("no twin to rank")
    return found


def _ratio_text(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def _twin_text(twin):
    return f"{twin.name} ({'-'.join(twin.side_a)}, {'-'.join(twin.side_b)})"


def summary(results):
    cell, comparison = worst(results)
    return (f"The worst twin ratio is {_ratio_text(comparison.ratio)}, "
            f"{comparison.twin.name} in {cell}.")


def report(results, run, reasons=None):
    """Markdown table of every twin of every cell, the worst ratio and the misses.

    reasons maps a cell to the known reason for its misses.
    """
    reasons = reasons or {}
    results = [(cell, list(comparisons)) for cell, comparisons in results]
    run = " ".join(str(run).split())
    if not run:
        raise CouplingError("the run that made the figures must be named")
    if not any(comparisons for _, comparisons in results):
        raise CouplingError("no cell to report")

    lines = [
        f"Generated by {GENERATOR} through `{COMMAND}`. Do not edit by hand.",
        "",
        "# Coupling twins of the differential pairs",
        "",
        f"The figures come from the Magic-extracted netlists of {run}. "
        "Each twin is two couplings that a symmetric layout makes equal, one on side A "
        "and one on side B. Two figures agree when they differ by at most "
        f"{TOLERANCE:.0%} of the smaller one or {FLOOR_FF} fF, whichever is larger. "
        "A pair of ports with no capacitor between them counts as 0 fF.",
        "",
        "| Cell | Twin | Side A (fF) | Side B (fF) | Ratio | Agrees |",
        "|---|---|---:|---:|---:|---|",
    ]
    misses = []
    for cell, comparisons in results:
        for comparison in comparisons:
            lines.append(f"| {cell} | {_twin_text(comparison.twin)} | {comparison.side_a:.3f} "
                         f"| {comparison.side_b:.3f} | {_ratio_text(comparison.ratio)} "
                         f"| {'yes' if comparison.agrees else 'no'} |")
            if not comparison.agrees:
                misses.append((cell, comparison))

    lines += ["", "## Summary", "", summary(results), "", "## Misses", ""]
    if misses:
        count = len(misses)
        lines.append(f"{count} twin does not agree." if count == 1 else f"{count} twins do not agree.")
        lines.append("")
        for cell, comparison in misses:
            reason = reasons.get(cell, "no reason is known yet")
            lines.append(f"- {cell}, {_twin_text(comparison.twin)}: {comparison.side_a:.3f} fF "
                         f"against {comparison.side_b:.3f} fF, ratio {_ratio_text(comparison.ratio)}. {reason}")
    else:
        lines.append("Every twin agrees.")
    return "\n".join(lines) + "\n"
