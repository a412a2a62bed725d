"""A block's datasheet: CACE runs its benches at every corner, and each row is judged against the locked limits."""

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

GENERATOR = "luzprim.datasheet through `make datasheet`"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
# the kinds of run: one at each corner, or one for each mismatch sample when a parameter collates iterations
PER_CORNER = "corner"
OVER_SAMPLES = "samples"
MISMATCH = "_mismatch"
# CACE exits 2 when a row misses its limit, which the page reports; any other failure stops the command
CACE_PASSED = (0, 2)
CONDITION = re.compile(r"^(?P<key>[A-Za-z_]\w*): *(?P<value>.*)$")
REPORTED_HEADING = "## Reported figures"
SPECIFICATION_HEADING = "## Specification"
EXTRACTED_HEADING = "## Reported figures after extraction"
# a line of `signoff sim` that gives one bench's figures at one corner: "swing tt: a=1, swing_vpk=1.421"
SIM_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)$")
RUN_LINE = "run: "


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Plot:
    name: str           # the CACE plot of the parameter, copied beside the page as NAME.png
    parameter: str
    heading: str
    caption: str


ROW_NOTES = ("A row judged on every mismatch sample gives the least and greatest of its samples. "
                 "A stretch row gates nothing.")


@dataclass(frozen=True)
class Block:
    name: str
    title: str
    summary: str        # the page's opening clause
    plots: tuple = ()
    corners: str = ""   # the folder of its corner files, which its templates include
    notes: str = ROW_NOTES  # above the specification table
    layout_benches: tuple = ()  # benches of the sign-off that run on the extracted layout alone
    extracted: str = ""     # a configuration that runs the reported figures' benches on the extracted layout

    def __post_init__(self):
        if not self.corners:
            object.__setattr__(self, "corners", f"datasheets/corners/{self.name}")

    @property
    def sheet(self):
        return f"datasheets/{self.name}.yaml"

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def limits(self):
        return f"signoff/{self.name}.limits.toml"

    @property
    def netlist(self):
        return f"views/{self.name}.spice"

    @property
    def symbol(self):
        return f"views/{self.name}.sym"

    @property
    def page(self):
        return f"datasheets/{self.name}.md"


# The LNA's corner files stay in datasheets/corners, where its templates include them.
BLOCKS = {block.name: block for block in (
    Block("lna", "LNA", "The LNA is a fully differential single stage with common-mode feedback",
          (Plot("lna_bode", "bode", "Differential gain", "Differential gain at every corner"),
           Plot("lna_noise", "noise_density", "Input-referred noise", "Input-referred noise density at every corner")),
          corners="datasheets/corners",
          notes="An offset is |mean| + 3 sigma of its mismatch samples at each corner. " + ROW_NOTES,
          layout_benches=("supply",), extracted="benches/lna_extracted/lna.toml"),
    Block("ptat", "PTAT core", "The PTAT core of the process and temperature monitor sources the LNA's bias "
                               "reference current from `iout` and gives a voltage `vptat` proportional to absolute "
                               "temperature",
          (Plot("ptat_vptat", "temperature_sweep", "vptat against temperature",
                "vptat from -20 to 85 C at the corners tt, slow (ss MOS) and fast (ff MOS)"),
           Plot("ptat_iout", "temperature_sweep", "Output current against temperature",
                "iout into 0.9 V from -20 to 85 C at the corners tt, slow (ss MOS) and fast (ff MOS)")),
          notes="The output current is taken at 27 C and the corner's supply, and the supply current at 3.6 V "
                "and the corner's temperature. The mismatch row is the sample standard deviation of the output "
                "current over its 40 samples at tt, divided by the magnitude of their mean."),
    Block("ring_oscillator", "Ring oscillator", "The ring oscillator is the monitor's process probe, which runs while "
                                                "`en` is high and stays off while the LNA receives",
          (Plot("ring_oscillator_frequency", "temperature_sweep", "Frequency against temperature",
                "The frequency from -20 to 85 C with typical, slow and fast MOS, each at 3.0, 3.3 and 3.6 V"),),
          notes="The frequency, swing, duty cycle and start time are taken at the corner's supply, and the supply "
                "currents at 3.6 V and the corner's temperature."),
    Block("frontend", "Front end", "The front end is the LNA biased from the PTAT core, with its tail trimmed at the "
                                   "code that the monitor's readings select at each corner and the probe off while "
                                   "it amplifies"),
)}


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


def read_limits(config, root="."):
    """The corners and rows of a signoff configuration, with those of the limits file it includes, which is
    named from root."""
    block = read_toml(config)
    include = block.get("include")
    if include is not None and not isinstance(include, str):
        raise DatasheetError(f"{config}: include is not a file name")
    limits = read_toml(Path(root) / include) if include else {}
    corners, rows = [], []
    for source in (limits, block):
        for kind, found in (("corner", corners), ("spec", rows)):
            entries = source.get(kind, [])
            if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
                raise DatasheetError(f"{config}: its {kind} entries, with its include, are not [[{kind}]] tables")
            found += entries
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
    try:
        return list(sheet.get("default_conditions", {}).get("corner", {}).get("enumerate", []))
    except (AttributeError, TypeError) as error:
        raise DatasheetError(f"the sheet's default_conditions give no list of corners ({error})") from error


def check_corners(sheet, corners):
    names = [corner["name"] for corner in corners]
    if sheet_corners(sheet) != names:
        raise DatasheetError(f"the sheet's corners {sheet_corners(sheet)} are not those of the limits, {names}")


def sheet_paths(sheet, sheet_path):
    """The folders that CACE reads for this sheet, from its paths, which are relative to its root."""
    sheet_path = Path(sheet_path)
    try:
        paths = sheet["paths"]
        root = sheet_path.parent / paths["root"]
        return {"netlist": root / paths["netlist"] / "schematic" / f"{sheet['name']}.spice",
                "symbol": root / paths["schematic"] / f"{sheet['name']}.sym",
                "runs": root / paths["runs"],
                "templates": root / paths["templates"]}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{sheet_path}: no name, or no path {error} under paths") from error


def read_sheet(path, name):
    """The block's CACE sheet, which must be named for the block and give its parameters as tables."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the block {name} has no sheet")
    try:
        sheet = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise DatasheetError(f"{path}: cannot read the sheet ({error})") from error
    if not isinstance(sheet, dict):
        raise DatasheetError(f"{path}: the sheet is not a mapping")
    if sheet.get("name") != name:
        raise DatasheetError(f"{path}: the sheet is named {sheet.get('name')!r}, not {name!r}")
    parameters = sheet.get("parameters")
    if not isinstance(parameters, dict) or not parameters or not all(isinstance(entry, dict)
                                                                     for entry in parameters.values()):
        raise DatasheetError(f"{path}: the sheet's parameters are not a mapping of tables")
    return sheet


def corner_include(folder):
    """The include of a corner file from folder in a template: plain, its mismatch twin, or either of
    them as the condition mismatch picks."""
    return re.compile(re.escape(f"CACE{{root}}/{folder}/CACE{{corner}}")
                      + r"(?P<suffix>_mismatch|CACE\{mismatch\})?\.spice")


def run_kind(name, parameter):
    """PER_CORNER for a parameter that runs once at each corner, OVER_SAMPLES for one that collates its
    runs over mismatch samples."""
    config = parameter.get("tool", {}).get("ngspice")
    collate = config.get("collate") if isinstance(config, dict) else None
    if collate is None:
        return PER_CORNER
    if collate == "iterations":
        return OVER_SAMPLES
    raise DatasheetError(f"parameter {name}: collates {collate!r}, and only iterations are mismatch samples")


def condition_value(sheet, parameter, condition):
    """The one value that a parameter, or else the sheet's defaults, give a condition."""
    for source in (parameter.get("conditions"), sheet.get("default_conditions")):
        entry = source.get(condition) if isinstance(source, dict) else None
        if entry is not None:
            values = entry.get("enumerate") if isinstance(entry, dict) else None
            if not isinstance(values, list) or len(values) != 1:
                raise DatasheetError(f"the condition {condition} enumerates {values!r}, not one value")
            return values[0]
    raise DatasheetError(f"the condition {condition} has no value")


def uses_mismatch(sheet, name, suffix):
    """Whether a template's include of the corner files, with its suffix, reads the mismatch twin."""
    if suffix is None:
        return False
    if suffix == MISMATCH:
        return True
    value = condition_value(sheet, sheet["parameters"][name], "mismatch")
    if value not in ("", MISMATCH):
        raise DatasheetError(f"parameter {name}: the condition mismatch is {value!r}, neither '' nor {MISMATCH!r}")
    return value == MISMATCH


def check_sheet(block, sheet, sheet_path, root="."):
    """Every template of the sheet is in its templates folder and includes the block's corner files,
    and every plot of the block is drawn by its parameter."""
    folder = sheet_paths(sheet, sheet_path)["templates"]
    include = corner_include(block.corners)
    for name, (template, _) in simulated(sheet, stems=False).items():
        path = folder / template
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"parameter {name}: cannot read its template {path} ({error})") from error
        # xschem escapes the braces of CACE's fields in a schematic's text.
        found = include.search(text.replace("\\{", "{").replace("\\}", "}"))
        if not found:
            raise DatasheetError(f"{path} does not include the corner files of {block.name} from {block.corners}")

        # A run over samples on the plain models would give every sample the same figure.
        sampled = run_kind(name, sheet["parameters"][name]) == OVER_SAMPLES
        if uses_mismatch(sheet, name, found["suffix"]) != sampled:
            raise DatasheetError(f"parameter {name}: " + ("runs over mismatch samples on the plain corner files"
                                                          if sampled else "runs at each corner on the mismatch twins "
                                                          "of the corner files"))
    for plot in block.plots:
        drawn = sheet["parameters"].get(plot.parameter, {}).get("plot") or {}
        if plot.name not in drawn:
            raise DatasheetError(f"plot {plot.name}: the sheet's parameter {plot.parameter} draws no such plot")
    return Path(os.path.relpath(folder, root)).as_posix()


def load(root, name):
    """A block's entry, sheet, corners and rows, checked against each other. Returns (block, sheet, corners,
    rows, templates), with templates the folder of its templates from root."""
    if name not in BLOCKS:
        raise DatasheetError(f"there is no datasheet for a block {name}, only for {', '.join(BLOCKS)}")
    block = BLOCKS[name]
    root = Path(root)
    sheet_path = root / block.sheet
    sheet = read_sheet(sheet_path, name)
    config = read_toml(root / block.config)
    if config.get("include") != block.limits:
        raise DatasheetError(f"{block.config} includes {config.get('include')!r}, and the datasheet of {name} "
                             f"takes its corners from {block.limits}")
    corners, rows = read_limits(root / block.config, root)
    check_corners(sheet, corners)
    templates = check_sheet(block, sheet, sheet_path, root)
    return block, sheet, corners, rows, templates


def stage(sheet, sheet_path, corners, netlist, symbol, corner_folder):
    """Write the corner files into corner_folder, and copy the netlist and symbol where the sheet's paths
    expect them."""
    check_corners(sheet, corners)
    paths = sheet_paths(sheet, sheet_path)
    corner_folder = Path(corner_folder)
    corner_folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (corner_folder / f"{corner['name']}.spice").write_text(corner_deck(corner))
        (corner_folder / f"{corner['name']}_mismatch.spice").write_text(corner_deck(corner, mismatch=True))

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


def simulated(sheet, stems=True):
    """Each ngspice parameter of the sheet with its bench (the template's stem, or its file name) and variables."""
    found = {}
    for name, parameter in sheet.get("parameters", {}).items():
        tool = parameter.get("tool")
        if isinstance(tool, dict) and "ngspice" in tool:
            config = tool["ngspice"]
            template = config.get("template") if isinstance(config, dict) else None
            variables = config.get("variables", []) if isinstance(config, dict) else None
            if not isinstance(template, str) or not isinstance(variables, list):
                raise DatasheetError(f"parameter {name}: its ngspice tool names no template or no list of variables")
            found[name] = (Path(template).stem if stems else template, list(variables))
    return found


def collect(run, sheet):
    """Every figure of every ngspice parameter: {(bench, variable, kind): {corner: [values]}}, with kind
    PER_CORNER or OVER_SAMPLES, so one template can serve both kinds of run.

    A scalar figure has one value a run, so a corner with mismatch samples gets one value a sample,
    and a swept figure has one value a point.
    """
    figures = {}
    for name, (bench, variables) in simulated(sheet).items():
        kind = run_kind(name, sheet["parameters"][name])
        folder = Path(run) / "parameters" / name
        found = sorted(folder.rglob("conditions.yaml"))
        if not found:
            raise DatasheetError(f"{folder}: no runs of parameter {name}")
        samples = set()
        for conditions_path in found:
            conditions = read_conditions(conditions_path)
            if "corner" not in conditions or "N" not in conditions:
                raise DatasheetError(f"{conditions_path}: no corner or run number")
            if kind == OVER_SAMPLES:
                sample = (conditions["corner"], conditions.get("iterations"))
                if sample[1] is None or sample in samples:
                    raise DatasheetError(f"{conditions_path}: no sample number, or one that another run has")
                samples.add(sample)
            rows = read_data(conditions_path.parent / f"{bench}_{conditions['N']}.data", variables)
            for index, variable in enumerate(variables):
                values = figures.setdefault((bench, variable, kind), {}).setdefault(conditions["corner"], [])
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


def statistic(row, values):
    """The figure of a row's statistic over its samples, as signoff computes it: sigma is the sample
    standard deviation (n - 1), and sigma/mean divides it by the magnitude of the mean."""
    name = row.get("statistic")
    if name == "3sigma":
        return abs(statistics.mean(values)) + 3 * statistics.stdev(values)
    if name == "sigma/mean":
        mean = statistics.mean(values)
        if mean == 0:
            raise DatasheetError(f"row {row['name']}: sigma/mean of samples whose mean is zero")
        return statistics.stdev(values) / abs(mean)
    raise DatasheetError(f"row {row['name']}: statistic {name!r} is not supported")


def judge(rows, corners, figures, layout_benches=()):
    """Each row's text at each corner and whether it holds there.

    Returns (judged, layout): judged rows as dicts with the row, its cells by corner and its
    status, and the rows of layout figures, which no bench of the sheet makes, with those of
    layout_benches, which run on the extracted layout alone.
    """
    names = [corner["name"] for corner in corners]
    judged, layout = [], []
    for row in rows:
        bench, _, variable = row["figure"].partition(".")
        samples = row.get("samples")
        key = (bench, variable, OVER_SAMPLES if samples else PER_CORNER)
        if key not in figures:
            if variable in LAYOUT_FIGURES or bench in layout_benches:
                layout.append(row)
                continue
            raise DatasheetError(f"row {row['name']}: no bench of the sheet makes {row['figure']}"
                                 + (" over mismatch samples" if samples else " at each corner"))
        wanted = row.get("corners") or (["tt"] if samples else names)
        cells, met = {}, True
        for corner in wanted:
            values = figures[key].get(corner)
            if not values:
                raise DatasheetError(f"row {row['name']}: no {row['figure']} at {corner}")
            if samples:
                if len(values) != samples:
                    raise DatasheetError(f"row {row['name']} at {corner}: {len(values)} samples, not {samples}")
                if "statistic" in row:
                    value = statistic(row, values)
                    cells[corner] = f"{value:.4g}"
                    met &= holds(row, value)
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


def reported(sheet, rows, corners, figures, require=True):
    """The sheet's spec entries that its benches write and no row judges, with one value at each corner.

    Returns dicts with the figure (bench.variable), its display text, unit and cells by corner.
    Without require, the entries come with no cells.
    """
    judged = {(row["figure"], OVER_SAMPLES if row.get("samples") else PER_CORNER) for row in rows}
    benches = simulated(sheet)
    names = [corner["name"] for corner in corners]
    found = []
    for name, parameter in sheet.get("parameters", {}).items():
        if name not in benches:
            continue
        bench, variables = benches[name]
        kind = run_kind(name, parameter)
        wanted = parameter.get("conditions", {}).get("corner", {}).get("enumerate") or names
        for variable, entry in (parameter.get("spec") or {}).items():
            figure = f"{bench}.{variable}"
            if (figure, kind) in judged or variable not in variables:
                continue
            cells = {}
            for corner in wanted if require else ():
                values = figures.get((bench, variable, kind), {}).get(corner)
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


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where} is not finite")
    return value


def read_table(text, heading, what, label, corner):
    """The cell at corner in the row whose first cell is label, from the table under heading of a
    written page."""
    lines = text.splitlines()
    if heading not in lines:
        raise DatasheetError(f"the page has no section {heading!r}")
    table = []
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(cells_of(line))
    if len(table) < 2:
        raise DatasheetError(f"the {what} have no table")
    header = table[0]
    if corner not in header:
        raise DatasheetError(f"the {what} have no column {corner}")
    matches = [row for row in table[2:] if row[0].strip("`") == label]
    if len(matches) != 1:
        raise DatasheetError(f"{label}: {len(matches)} rows among the {what}, not one")
    row = matches[0]
    if len(row) != len(header):
        raise DatasheetError(f"{label}: {len(row)} cells under {len(header)} headings")
    text_value = row[header.index(corner)]
    return finite_number(text_value, f"{label} at {corner}: {text_value!r}")


def read_reported(text, figure, corner, heading=REPORTED_HEADING):
    """One reported figure at one corner, read back from a written page, from the schematic's table or,
    with EXTRACTED_HEADING, from the extracted layout's."""
    return read_table(text, heading, "reported figures", figure, corner)


def read_row(text, row, corner):
    """One row's figure at one corner, read back from the specification table of a written page."""
    return read_table(text, SPECIFICATION_HEADING, "specification rows", cell(row["about"]), corner)


def render(block, judged, layout, corners, config, templates, run_text, cace_run, reports=(), extracted=None):
    run_text = " ".join(str(run_text).split())
    if not run_text:
        raise DatasheetError("the run that made the figures must be named")
    names = [corner["name"] for corner in corners]
    lines = [f"Generated by {GENERATOR}. Do not edit by hand.", "",
             f"# {block.title} datasheet", "",
             f"{block.summary}, and the figures below are those of its schematic netlist, `{block.netlist}`. "
             f"CACE runs the testbenches of `benches/{block.name}`, adapted as CACE templates in `{templates}`, "
             "at every corner of the specification, and each figure is judged against the rows of "
             f"`{config}` and the limits it includes. The figures come from {run_text}, CACE run {cace_run}.", "",
             "## Corners", "",
             "| Corner | MOS | vdd (V) | Temperature (C) | rppd | MIM |", "|---|---|---:|---:|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += ["", SPECIFICATION_HEADING, "", block.notes, "",
              "| Row | Limit | Unit | " + " | ".join(names) + " | Status |",
              "|---|---|---|" + "---:|" * len(names) + "---|"]
    for entry in judged:
        row = entry["row"]
        figures = [entry["cells"].get(name, "") for name in names]
        lines.append(f"| {cell(row['about'])} | {limit_text(row)} | {cell(row.get('unit', ''))} | "
                     + " | ".join(figures) + f" | {entry['status']} |")
    for row in layout:
        bench, _, variable = row["figure"].partition(".")
        if variable in LAYOUT_FIGURES:
            lines += ["", f"The row \"{row['about']}\" ({limit_text(row)} {row.get('unit', '')}) is a layout "
                      f"figure, so the sign-off judges it on `build/gds/{bench}.gds` and this page does not."]
        else:
            lines += ["", f"The row \"{row['about']}\" ({limit_text(row)} {row.get('unit', '')}) is a figure of "
                      f"the extracted layout, so the sign-off judges it on the netlist extracted from "
                      f"`build/gds/{row.get('cell', block.name)}.gds` and this page does not."]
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
    if extracted:
        lines += ["", EXTRACTED_HEADING, "",
                  f"The same figures on the R/C-extracted layout come from {extracted['run']}. It runs copies of "
                  f"their templates as benches of `{block.extracted}` with `signoff sim` on the netlist that "
                  f"signoff extracts from `build/gds/{block.name}.gds`, at the same corners.", "",
                  "| Figure | About | Unit | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---:|" * len(names)]
        for entry in extracted["reports"]:
            values = [entry["cells"].get(name, "") for name in names]
            lines.append(f"| `{entry['figure']}` | {cell(entry['about'])} | {cell(entry['unit'])} | "
                         + " | ".join(values) + " |")
    for plot in block.plots:
        lines += ["", f"## {plot.heading}", "", f"![{plot.caption}]({plot.name}.png)"]
    lines.append("")
    return "\n".join(lines)


def read_extracted(path, reports, corners):
    """The reported figures at every corner from the saved output of `signoff sim` on the extracted layout.

    The file opens with a line "run: TEXT" that names the run. Returns {"run": TEXT, "reports": entries
    in the form of reported()}.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the figures after extraction ({error})") from error
    if not lines or not lines[0].startswith(RUN_LINE) or not lines[0][len(RUN_LINE):].strip():
        raise DatasheetError(f"{path}: the first line does not name the run as '{RUN_LINE}TEXT'")
    values = {}
    for line in lines[1:]:
        match = SIM_LINE.match(line.strip())
        if not match:
            continue
        for pair in match["figures"].split(", "):
            name, _, text = pair.partition("=")
            if "=" not in pair or ".." in text:
                continue
            value = finite_number(text, f"{path}: {line.strip()!r}: {pair!r}")
            key = (f"{match['bench']}.{name}", match["corner"])
            if key in values:
                raise DatasheetError(f"{path}: {key[0]} at {key[1]} is given twice")
            values[key] = value
    found = []
    for entry in reports:
        cells = {}
        for corner in (corner["name"] for corner in corners):
            if (entry["figure"], corner) not in values:
                raise DatasheetError(f"{path}: no {entry['figure']} at {corner}")
            cells[corner] = f"{values[entry['figure'], corner]:.4g}"
        found.append({**entry, "cells": cells})
    return {"run": " ".join(lines[0][len(RUN_LINE):].split()), "reports": found}


def prepare(root, name):
    """Load the block and stage its corner files, netlist and symbol. Returns load's five and the staged paths."""
    root = Path(root)
    block, sheet, corners, rows, templates = load(root, name)
    paths = stage(sheet, root / block.sheet, corners, root / block.netlist, root / block.symbol, root / block.corners)
    return block, sheet, corners, rows, templates, paths


def write(root, name, run_text, jobs, extracted=None):
    """The whole run for one block: stage, CACE, judge, and the page with its plots. Returns the judged rows
    and the page.

    A block with a configuration for its reported figures on the extracted layout needs extracted, the
    saved output of those runs, which is read before CACE starts.
    """
    root = Path(root)
    if name in BLOCKS and BLOCKS[name].extracted and extracted is None:
        raise DatasheetError(f"{name}: its reported figures after extraction are missing; make datasheet-extracted "
                             f"runs {BLOCKS[name].extracted}")
    block, sheet, corners, rows, templates, paths = prepare(root, name)
    if block.extracted:
        expected = reported(sheet, rows, corners, {}, require=False)
        read_extracted(extracted, expected, corners)
    run = run_cace(root / block.sheet, paths["runs"], jobs)
    figures = collect(run, sheet)
    judged, layout = judge(rows, corners, figures, block.layout_benches)
    reports = reported(sheet, rows, corners, figures)
    after = read_extracted(extracted, reports, corners) if block.extracted else None

    page = root / block.page
    page.parent.mkdir(parents=True, exist_ok=True)
    for plot in block.plots:
        source = run / "parameters" / plot.parameter / f"{plot.name}.png"
        if not source.is_file():
            raise DatasheetError(f"CACE drew no {source}")
        shutil.copyfile(source, page.parent / f"{plot.name}.png")
    page.write_text(render(block, judged, layout, corners, block.config, templates, run_text, run.name, reports,
                           after))
    return judged, page
