"""The LNA's datasheet: CACE runs the benches at every corner, and each row is judged against the locked limits."""

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

GENERATOR = "luzprim.datasheet through `make datasheet`"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
PLOTS = {"lna_bode": "bode", "lna_noise": "noise_density"}
# CACE exits 2 when a row misses its limit, which the page reports; any other failure stops the command
CACE_PASSED = (0, 2)
CONDITION = re.compile(r"^(?P<key>[A-Za-z_]\w*): *(?P<value>.*)$")
REPORTED_HEADING = "## Reported figures"


class DatasheetError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


def read_limits(config):
    """The corners and rows of a signoff configuration, with those of the limits file it includes."""
    block = read_toml(config)
    limits = read_toml(block["include"]) if "include" in block else {}
    corners = limits.get("corner", []) + block.get("corner", [])
    rows = limits.get("spec", []) + block.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{config}: no [[corner]] or no [[spec]] entries, with its include")
    for corner in corners:
        unknown = set(corner) - CORNER_KEYS
        if unknown:
            raise DatasheetError(f"corner {corner.get('name')}: {', '.join(sorted(unknown))} not supported")
        if corner.get("process") not in PROCESSES:
            raise DatasheetError(f"corner {corner.get('name')}: process {corner.get('process')!r} is none of {PROCESSES}")
        for passive in ("res", "cap"):
            if corner.get(passive, "typ") not in PASSIVES:
                raise DatasheetError(f"corner {corner['name']}: {passive} {corner[passive]!r} is none of {PASSIVES}")
    return corners, rows


def corner_deck(corner, mismatch=False):
    """The model sections, temperature and supply of one corner, for .include in a template."""
    suffix = "_mismatch" if mismatch else ""
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return (f"* {corner['name']}: written by luzprim.datasheet from the sign-off limits; do not edit\n"
            f".lib cornerMOShv.lib mos_{corner['process']}{suffix}\n"
            f".lib cornerRES.lib res_{res}{suffix}\n"
            f".lib cornerCAP.lib cap_{cap}{suffix}\n"
            f".temp {corner['temp']}\n"
            f".param corner_vdd={corner['vdd']}\n")


def sheet_corners(sheet):
    return sheet.get("default_conditions", {}).get("corner", {}).get("enumerate", [])


def sheet_paths(sheet, sheet_path):
    """The folders that CACE reads for this sheet, from its paths, which are relative to its root."""
    sheet_path = Path(sheet_path)
    try:
        paths = sheet["paths"]
        root = sheet_path.parent / paths["root"]
        return {"corners": sheet_path.parent / "corners",
                "netlist": root / paths["netlist"] / "schematic" / f"{sheet['name']}.spice",
                "symbol": root / paths["schematic"] / f"{sheet['name']}.sym",
                "runs": root / paths["runs"]}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{sheet_path}: no name, or no path {error} under paths") from error


def stage(sheet, sheet_path, corners, netlist, symbol):
    """Write the corner files beside the sheet, and copy the netlist and symbol where its paths expect them."""
    names = [corner["name"] for corner in corners]
    if sheet_corners(sheet) != names:
        raise DatasheetError(f"the sheet's corners {sheet_corners(sheet)} are not those of the limits, {names}")
    paths = sheet_paths(sheet, sheet_path)
    paths["corners"].mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (paths["corners"] / f"{corner['name']}.spice").write_text(corner_deck(corner))
        (paths["corners"] / f"{corner['name']}_mismatch.spice").write_text(corner_deck(corner, mismatch=True))

    # CACE includes the netlist itself, so the symbol's own include is dropped.
    for target in (paths["netlist"], paths["symbol"]):
        target.parent.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(netlist, paths["netlist"])
        text = Path(symbol).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot stage the netlist and symbol ({error})") from error
    lines = [line for line in text.splitlines() if not line.startswith("spice_sym_def=")]
    paths["symbol"].write_text("\n".join(lines) + "\n")
    return paths


def run_cace(sheet_path, runs, jobs):
    """Run CACE on the schematic netlist and return its run folder."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    before = set(runs.glob("RUN_*"))
    log = runs / "cace.log"

    # Batch xschem can exit without a netlist when HOME has no .xschem (see luzprim.xschem).
    home = runs / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home.resolve()), PDK="ihp-sg13g2")
    command = [sys.executable, "-m", "cace", str(sheet_path), "--source", "schematic",
               "--jobs", str(jobs), "--no-progress-bar"]
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=environment).returncode
    made = sorted(set(runs.glob("RUN_*")) - before)
    if code not in CACE_PASSED:
        raise DatasheetError(f"CACE exited {code}, see {log}")
    if len(made) != 1:
        raise DatasheetError(f"CACE made {len(made)} run folders under {runs}, see {log}")

    # CACE's exit code keeps only the last parameter's failure, so its error log is read too.
    errors = made[0] / "error.log"
    if errors.is_file() and errors.read_text().strip():
        raise DatasheetError(f"CACE logged errors in {errors}:\n{errors.read_text().strip()}")
    return made[0]


def read_conditions(path):
    conditions = {}
    for line in Path(path).read_text().splitlines():
        match = CONDITION.match(line)
        if match:
            conditions[match["key"]] = match["value"].strip().strip("'\"")
    return conditions


def read_data(path, variables):
    """The rows of one CACE data file, each a tuple of finite numbers, one for each variable."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the figures ({error})") from error
    if not lines:
        raise DatasheetError(f"{path}: no figures")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != len(variables):
            raise DatasheetError(f"{path}: line {number} holds {len(words)} figures, not {len(variables)} "
                                 f"({', '.join(variables)})")
        try:
            row = tuple(float(word) for word in words)
        except ValueError as error:
            raise DatasheetError(f"{path}: line {number}: {' '.join(words)!r} is not all numbers") from error
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}: line {number}: {' '.join(words)!r} is not all finite")
        rows.append(row)
    return rows


def simulated(sheet):
    """Each ngspice parameter of the sheet with its bench (the template's stem) and variables."""
    found = {}
    for name, parameter in sheet.get("parameters", {}).items():
        tool = parameter.get("tool")
        if isinstance(tool, dict) and "ngspice" in tool:
            config = tool["ngspice"]
            found[name] = (Path(config["template"]).stem, list(config.get("variables", [])))
    return found


def collect(run, sheet):
    """Every figure of every ngspice parameter: {(bench, variable): {corner: [values]}}.

    A scalar figure has one value a run, so a corner with mismatch samples gets one value a sample,
    and a swept figure has one value a point.
    """
    figures = {}
    for name, (bench, variables) in simulated(sheet).items():
        folder = Path(run) / "parameters" / name
        found = sorted(folder.rglob("conditions.yaml"))
        if not found:
            raise DatasheetError(f"{folder}: no runs of parameter {name}")
        for conditions_path in found:
            conditions = read_conditions(conditions_path)
            if "corner" not in conditions or "N" not in conditions:
                raise DatasheetError(f"{conditions_path}: no corner or run number")
            rows = read_data(conditions_path.parent / f"{bench}_{conditions['N']}.data", variables)
            for index, variable in enumerate(variables):
                values = figures.setdefault((bench, variable), {}).setdefault(conditions["corner"], [])
                values += [row[index] for row in rows]
    return figures


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judge(rows, corners, figures):
    """Each row's text at each corner and whether it holds there.

    Returns (judged, layout): judged rows as dicts with the row, its cells by corner and its
    status, and the rows of layout figures, which no bench makes.
    """
    names = [corner["name"] for corner in corners]
    judged, layout = [], []
    for row in rows:
        bench, _, variable = row["figure"].partition(".")
        if (bench, variable) not in figures:
            if variable in LAYOUT_FIGURES:
                layout.append(row)
                continue
            raise DatasheetError(f"row {row['name']}: no bench of the sheet makes {row['figure']}")
        samples = row.get("samples")
        wanted = row.get("corners") or (["tt"] if samples else names)
        cells, met = {}, True
        for corner in wanted:
            values = figures[(bench, variable)].get(corner)
            if not values:
                raise DatasheetError(f"row {row['name']}: no {row['figure']} at {corner}")
            if samples:
                if len(values) != samples:
                    raise DatasheetError(f"row {row['name']} at {corner}: {len(values)} samples, not {samples}")
                if row.get("statistic") == "3sigma":
                    value = abs(statistics.mean(values)) + 3 * statistics.stdev(values)
                    cells[corner] = f"{value:.4g}"
                    met &= holds(row, value)
                elif "statistic" in row:
                    raise DatasheetError(f"row {row['name']}: statistic {row['statistic']!r} is not supported")
                else:
                    cells[corner] = f"{min(values):.4g} to {max(values):.4g}"
                    met &= all(holds(row, value) for value in values)
            else:
                if len(values) != 1:
                    raise DatasheetError(f"row {row['name']} at {corner}: {len(values)} values, not one")
                cells[corner] = f"{values[0]:.4g}"
                met &= holds(row, values[0])
        status = "met" if met else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        judged.append({"row": row, "cells": cells, "met": met, "status": status})
    return judged, layout


def reported(sheet, rows, corners, figures):
    """The sheet's spec entries that its benches write and no row judges, with one value at each corner.

    Returns dicts with the figure (bench.variable), its display text, unit and cells by corner.
    """
    judged = {row["figure"] for row in rows}
    benches = simulated(sheet)
    names = [corner["name"] for corner in corners]
    found = []
    for name, parameter in sheet.get("parameters", {}).items():
        if name not in benches:
            continue
        bench, variables = benches[name]
        wanted = parameter.get("conditions", {}).get("corner", {}).get("enumerate") or names
        for variable, entry in (parameter.get("spec") or {}).items():
            figure = f"{bench}.{variable}"
            if figure in judged or variable not in variables:
                continue
            cells = {}
            for corner in wanted:
                values = figures.get((bench, variable), {}).get(corner)
                if not values:
                    raise DatasheetError(f"reported figure {figure}: no value at {corner}")
                if len(values) != 1:
                    raise DatasheetError(f"reported figure {figure} at {corner}: {len(values)} values, not one")
                cells[corner] = f"{values[0]:.4g}"
            found.append({"figure": figure, "about": entry.get("display", variable), "unit": entry.get("unit", ""),
                          "method": parameter.get("description", ""), "cells": cells})
    return found


def cell(text):
    return str(text).replace("|", "\\|")


def cells_of(line):
    return [part.strip() for part in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def read_reported(text, figure, corner):
    """One reported figure at one corner, read back from a written page."""
    lines = text.splitlines()
    if REPORTED_HEADING not in lines:
        raise DatasheetError(f"the page has no section {REPORTED_HEADING!r}")
    table = []
    for line in lines[lines.index(REPORTED_HEADING) + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(cells_of(line))
    if len(table) < 2:
        raise DatasheetError("the reported figures have no table")
    header = table[0]
    if corner not in header:
        raise DatasheetError(f"the reported figures have no column {corner}")
    matches = [row for row in table[2:] if row[0].strip("`") == figure]
    if len(matches) != 1:
        raise DatasheetError(f"{figure}: {len(matches)} rows among the reported figures, not one")
    row = matches[0]
    if len(row) != len(header):
        raise DatasheetError(f"{figure}: {len(row)} cells under {len(header)} headings")
    text_value = row[header.index(corner)]
    try:
        value = float(text_value)
    except ValueError as error:
        raise DatasheetError(f"{figure} at {corner}: {text_value!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{figure} at {corner}: {text_value!r} is not finite")
    return value


def render(judged, layout, corners, config, run_text, cace_run, reports=()):
    run_text = " ".join(str(run_text).split())
    if not run_text:
        raise DatasheetError("the run that made the figures must be named")
    names = [corner["name"] for corner in corners]
    lines = [f"Generated by {GENERATOR}. Do not edit by hand.", "",
             "# LNA datasheet", "",
             "The LNA is a fully differential single stage with common-mode feedback, and the figures below "
             "are those of its schematic netlist, `views/lna.spice`. CACE runs the testbenches of "
             "`benches/lna`, adapted as CACE templates in `datasheets/templates`, at every corner of the "
             f"specification, and each figure is judged against the rows of `{config}` and the limits it includes. "
             f"The figures come from {run_text}, CACE run {cace_run}.", "",
             "## Corners", "",
             "| Corner | MOS | vdd (V) | Temperature (C) | rppd | MIM |", "|---|---|---:|---:|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += ["", "## Specification", "",
              "An offset is |mean| + 3 sigma of its mismatch samples at each corner. A row judged on every "
              "mismatch sample gives the least and greatest of its samples. A stretch row gates nothing.", "",
              "| Row | Limit | Unit | " + " | ".join(names) + " | Status |",
              "|---|---|---|" + "---:|" * len(names) + "---|"]
    for entry in judged:
        row = entry["row"]
        figures = [entry["cells"].get(name, "") for name in names]
        lines.append(f"| {cell(row['about'])} | {limit_text(row)} | {cell(row.get('unit', ''))} | "
                     + " | ".join(figures) + f" | {entry['status']} |")
    for row in layout:
        lines += ["", f"The row \"{row['about']}\" ({limit_text(row)} {row.get('unit', '')}) is a layout figure, "
                  "so the sign-off judges it on `build/gds/lna.gds` and this page does not."]
    if reports:
        lines += ["", REPORTED_HEADING, "",
                  "These figures have no row in the specification, so the page gives them at every corner "
                  "without a verdict.", "",
                  "| Figure | About | Unit | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---:|" * len(names)]
        for entry in reports:
            values = [entry["cells"].get(name, "") for name in names]
            lines.append(f"| `{entry['figure']}` | {cell(entry['about'])} | {cell(entry['unit'])} | "
                         + " | ".join(values) + " |")
        methods = dict.fromkeys(entry["method"] for entry in reports if entry["method"])
        for method in methods:
            lines += ["", " ".join(method.split())]
    lines += ["", "## Differential gain", "", "![Differential gain at every corner](lna_bode.png)", "",
              "## Input-referred noise", "", "![Input-referred noise density at every corner](lna_noise.png)", ""]
    return "\n".join(lines)


def write(arguments):
    """The whole run: stage, CACE, judge, and the page with its plots. Returns the judged rows."""
    import yaml
    sheet_path = Path(arguments.sheet)
    try:
        sheet = yaml.safe_load(sheet_path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"{sheet_path}: cannot read the sheet ({error})") from error
    corners, rows = read_limits(arguments.config)
    paths = stage(sheet, sheet_path, corners, arguments.netlist, arguments.symbol)
    run = run_cace(sheet_path, paths["runs"], arguments.jobs)
    figures = collect(run, sheet)
    judged, layout = judge(rows, corners, figures)
    reports = reported(sheet, rows, corners, figures)

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    for plot, parameter in PLOTS.items():
        source = run / "parameters" / parameter / f"{plot}.png"
        if not source.is_file():
            raise DatasheetError(f"CACE drew no {source}")
        shutil.copyfile(source, output.parent / f"{plot}.png")
    output.write_text(render(judged, layout, corners, arguments.config, arguments.run_text, run.name, reports))
    return judged
