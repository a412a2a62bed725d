"""A block's benches at every crossing of the specification's ranges, and the report of their figures."""

import csv
import itertools
import json
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .results import ResultsError, read_table

GENERATOR = "luzprim.crossings (python -m luzprim crossings)"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)
PASSIVES = ("typ", "wcs", "bcs")

# "dc ss_m20_3v0_wcs vdd=3.3: supply_ma=1.1991", one line for each run of signoff sim
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w[\w.+-]*)(?P<changes>(?: \w+=\S+)*): (?P<summary>.*)")
FIGURES = re.compile(r"\w+=[^\s=]+(?: \w+=[^\s=]+)*")
WHERE = re.compile(r"(?P<corner>\w[\w.+-]*)(?P<changes>(?: \w+=\S+)*)")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    title: str
    benches: tuple
    report: str
    folder: str
    columns: dict = None    # row name to column title in report order; without it, the limits' rows in their order

    @property
    def study(self):
        return f"{self.name}_crossings"

    def column(self, row):
        if self.columns is not None:
            return self.columns[row.name]
        return row.name.replace("_", " ").capitalize()


BLOCKS = {block.name: block for block in (
    Block("lna", "the LNA", ("dc", "ac", "noise", "cmloop"), "doc/crossings.rst", "build/crossings", {
        "supply_current": "Supply current",
        "gain": "Gain",
        "bandwidth": "Bandwidth",
        "noise_1m": "Noise at 1 MHz",
        "noise_100k": "Noise at 100 kHz",
        "flatness": "Flatness",
        "cm_phase_margin": "CM phase margin",
    }),
    Block("ptat", "the PTAT core", ("dc", "tempco", "line", "startup"), "doc/ptat_crossings.rst", "build/ptat_crossings"),
    Block("ring_oscillator", "the ring oscillator", ("osc", "off"), "doc/ring_oscillator_crossings.rst",
          "build/ring_oscillator_crossings"),
    Block("frontend", "the front end", ("trim",), "doc/frontend_crossings.rst", "build/frontend_crossings", {
        "gain_window": "Gain",
        "bandwidth": "Bandwidth",
        "noise_1m": "Noise at 1 MHz",
        "cm_phase_margin": "CM phase margin",
        "supply_current": "Supply current",
        "supply_current_highest_code": "Supply current at the highest code",
        "gain_window_tight": "Gain, tight",
        "noise_1m_tight": "Noise at 1 MHz, tight",
    }),
)}
LNA = BLOCKS["lna"]


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: int
    vdd: float
    passives: str

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else f"{self.temp}"
        return f"{self.process}_{temp}_{self.vdd:.1f}_{self.passives}".replace(".", "v")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def changes(self):
        """The conditions that the row sets, as signoff writes them after the corner."""
        return " ".join(f"{key}={value}" for key, value in self.at)

    @property
    def limit(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words)

    def margin(self, value):
        """Distance inside the limit, negative outside."""
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)


@dataclass
class Study:
    crossings: list         # (Crossing, corner name) in study order
    rows: list              # Row
    figures: dict           # (row name, corner name) to value
    voided: dict            # corner name to [(bench, signoff's reason)]
    printed: list           # benches whose figures come from signoff's run lines
    left_out: tuple = field(default=())     # rows judged over mismatch samples, which the study leaves out

    def worst(self, row):
        """The least margin of a row over the crossings that gave it, as (corner name, value, margin)."""
        found = [(row.margin(self.figures[row.name, name]), order, name)
                 for order, (_, name) in enumerate(self.crossings) if (row.name, name) in self.figures]
        if not found:
            return None
        margin, _, name = min(found)
        return name, self.figures[row.name, name], margin

    def misses(self, binding=True):
        """(corner name, row, value) for every figure outside its limit."""
        return [(name, row, self.figures[row.name, name]) for _, name in self.crossings for row in self.rows
                if row.stretch != binding and (row.name, name) in self.figures
                and row.margin(self.figures[row.name, name]) < 0]


# the crossings and the study configuration

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read ({error})") from error


def crossings():
    return [Crossing(*point) for point in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES)]


def locked_corners(limits):
    """The locked corners as crossings, each with its own name."""
    every = set(crossings())
    found = {}
    for entry in limits.get("corner", []):
        name = entry.get("name", "?")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res != cap:
            raise CrossingError(f"corner {name} moves rppd to {res} and MIM to {cap}, and the crossings move them together")
        try:
            crossing = Crossing(entry["process"], entry["temp"], float(entry["vdd"]), res)
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"corner {name} lacks a process, temp or vdd ({error})") from error
        if crossing not in every:
            raise CrossingError(f"corner {name} ({crossing.name}) is not one of the crossings")
        if crossing in found:
            raise CrossingError(f"corners {found[crossing]} and {name} are one crossing")
        found[crossing] = name
    return found


def named(limits):
    """Every crossing with the name it runs under, a locked corner keeping its own."""
    locked = locked_corners(limits)
    return [(crossing, locked.get(crossing, crossing.name)) for crossing in crossings()]


def _served(limits, block):
    """The limits' rows whose figures the block's study benches print."""
    entries = limits.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CrossingError("the limits' [[spec]] rows are not tables")
    return [entry for entry in entries if str(entry.get("figure", "")).partition(".")[0] in block.benches]


def sampled_rows(limits, block=LNA):
    return tuple(entry["name"] for entry in _served(limits, block) if "samples" in entry)


def spec_rows(limits, block=LNA):
    """The report's columns: every row the study benches serve, except those judged over mismatch samples."""
    rows = []
    for entry in _served(limits, block):
        if "samples" in entry:
            continue
        rows.append(Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        tuple(sorted((key, value[0] if isinstance(value, list) and len(value) == 1 else value)
                                     for key, value in entry.get("at", {}).items()))))
    if idle := [bench for bench in block.benches if not any(row.bench == bench for row in rows)]:
        raise CrossingError(f"the limits hold no row for the crossing study of {block.title} "
                            f"from the bench {', '.join(idle)}")
    if block.columns is not None and sorted(row.name for row in rows) != sorted(block.columns):
        raise CrossingError(f"the benches {', '.join(block.benches)} serve the rows {', '.join(row.name for row in rows)}, "
                            f"and the report has columns for {', '.join(block.columns)}")
    for row in rows:
        if any(isinstance(value, list) and len(value) != 1 for _, value in row.at):
            raise CrossingError(f"row {row.name} sweeps a condition, and the report holds one figure a crossing")
    order = list(block.columns or [row.name for row in rows])
    return sorted(rows, key=lambda row: order.index(row.name))


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"{value!r} cannot be written into the study configuration")


def _table(kind, entry):
    return [f"[[{kind}]]", *(f"{key} = {_value(value)}" for key, value in entry.items()), ""]


def study_config(config, limits, copies=None, block=LNA):
    """The study configuration: the block's include, simulation settings, cells and benches, and a corner for
    each crossing not locked.
    copies maps a path in the block's configuration to the copy that the study reads."""
    copies = copies or {}
    if "include" not in config:
        raise CrossingError("the block's configuration includes no limits file")
    entries = {entry.get("name"): entry for entry in config.get("bench", [])}
    if missing := [name for name in block.benches if name not in entries]:
        raise CrossingError(f"the block's configuration has no bench {', '.join(missing)}")
    locked = locked_corners(limits)

    lines = [f"# The crossing study of {block.title}. It is written by make crossings and is not a sign-off configuration.",
             f"include = {_value(config['include'])}"]
    lines += [f"{key} = {_value(config[key])}" for key in ("vars", "spice", "patience") if key in config] + [""]
    for cell in config.get("cell", []):
        lines += _table("cell", {key: copies.get(value, value) if key == "layout" else value for key, value in cell.items()})
    for name in block.benches:
        lines += _table("bench", {key: copies.get(value, value) if key == "deck" else value
                                  for key, value in entries[name].items()})
    for crossing in crossings():
        if crossing in locked:
            continue
        lines += _table("corner", {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd,
                                   "temp": crossing.temp, "res": crossing.passives, "cap": crossing.passives})
    return "\n".join(lines)


@dataclass
class Plan:
    block: Block
    config: dict            # the block's sign-off configuration
    limits: dict
    rows: list
    left_out: tuple         # names of the sampled rows that the study benches serve

    @property
    def extraction(self):
        kinds = {cell.get("parasitics", "c") for cell in self.config.get("cell", []) if "layout" in cell}
        words = {"rc": "R/C-extracted", "c": "C-extracted"}
        return words.get(kinds.pop(), "extracted") if len(kinds) == 1 else "extracted"


def plan(root, path):
    """The study of the block whose sign-off configuration is path, named signoff/NAME.toml."""
    name = Path(path).stem
    if name not in BLOCKS:
        raise CrossingError(f"{path}: there is no crossing study for a block {name}, only for {', '.join(BLOCKS)}")
    block = BLOCKS[name]
    config = read_toml(Path(root) / path)
    include = config.get("include")
    if not isinstance(include, str):
        raise CrossingError(f"{path} includes no limits file")
    for kind in ("cell", "bench"):
        entries = config.get(kind, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CrossingError(f"{path}: its {kind} entries are not [[{kind}]] tables")
    names = {entry.get("name") for entry in config.get("bench", [])}
    if missing := [bench for bench in block.benches if bench not in names]:
        raise CrossingError(f"{path} has no bench {', '.join(missing)}, and the crossing study of {block.title} "
                            f"runs {', '.join(block.benches)}")
    limits = read_toml(Path(root) / include)
    return Plan(block, config, limits, spec_rows(limits, block), sampled_rows(limits, block))


# reading signoff's results

def read_values(path):
    """spec/values.csv as {(row, where): value}."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
            header = reader.fieldnames or []
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CrossingError(f"{path}: cannot read the values ({error})") from error

    # A voided run leaves a header with no values, which gather() then judges.
    columns = {"row", "where", "value", "unit", "netlist"}
    if not columns <= set(header):
        raise CrossingError(f"{path}: no values with the columns {', '.join(sorted(columns))}")

    values = {}
    for number, record in enumerate(records, 2):
        if None in record.values() or None in record:
            raise CrossingError(f"{path}: line {number} does not have the header's columns")
        if record["netlist"] != "layout":
            raise CrossingError(f"{path}: line {number} was run on the {record['netlist']} netlist, not the extracted layout")
        try:
            value = float(record["value"])
        except ValueError as error:
            raise CrossingError(f"{path}: line {number}: value {record['value']!r} is not a number") from error
        if not math.isfinite(value):
            raise CrossingError(f"{path}: line {number}: value {value} is not finite")
        key = record["row"], record["where"]
        if key in values:
            raise CrossingError(f"{path}: line {number}: row {key[0]} at {key[1]} a second time")
        values[key] = value
    return values


def read_statuses(path):
    """signoff's verdict on each row from spec/table.md, by the row's words."""
    try:
        rows = read_table(path)
    except ResultsError as error:
        raise CrossingError(str(error)) from error
    return {row[0]: row[7].removesuffix(" (stretch)") for row in rows}


def read_runs(text, bench, source="the log"):
    """{(corner, changes): reason} from signoff sim's run lines, the reason empty for a run that printed its figures.
    A bench runs once at each corner for every set of conditions that its rows hold."""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.fullmatch(line.strip())
        if match is None or match["bench"] != bench:
            continue
        key = match["corner"], match["changes"].strip()
        if key in runs:
            raise CrossingError(f"{source}: two runs of {bench} at {' '.join(filter(None, key))}")
        summary = match["summary"]
        printed = FIGURES.fullmatch(summary) and "=none" not in summary
        runs[key] = "" if printed else summary
    return runs


def printed_figures(text, bench, rows, source="the log"):
    """{(row, corner): value} from the run lines, which signoff rounds to five digits."""
    figures = {}
    for line in text.splitlines():
        match = RUN_LINE.fullmatch(line.strip())
        if match is None or match["bench"] != bench or not FIGURES.fullmatch(match["summary"]):
            continue
        printed = dict(word.split("=", 1) for word in match["summary"].split())
        for row in rows:
            if match["changes"].strip() != row.changes:
                continue
            word = printed.get(row.figure.partition(".")[2].lower())
            if word is None:
                continue
            try:
                figures[row.name, match["corner"]] = float(word)
            except ValueError as error:
                raise CrossingError(f"{source}: {row.figure} at {match['corner']} is {word!r}, not a number") from error
    return figures


def gather(rows, named_crossings, results):
    """The study from each bench's (values, statuses, log text, log name) as signoff sim left them."""
    names = [name for _, name in named_crossings]
    figures, voided, printed = {}, {}, []
    for bench, (values, statuses, text, source) in results.items():
        bench_rows = [row for row in rows if row.bench == bench]
        conditions = list(dict.fromkeys(row.changes for row in bench_rows))
        wanted = [(name, changes) for name in names for changes in conditions]
        runs = read_runs(text, bench, source)
        if missing := [" ".join(filter(None, key)) for key in wanted if key not in runs]:
            raise CrossingError(f"{source}: no run of {bench} at {', '.join(missing[:5])}"
                                + f" and {len(missing) - 5} more" * (len(missing) > 5))
        for name, changes in wanted:
            if runs[name, changes]:
                label = f"{bench} ({changes or 'own conditions'})" if len(conditions) > 1 else bench
                voided.setdefault(name, []).append((label, runs[name, changes]))

        found = {}
        for (row_name, where), value in values.items():
            match = WHERE.fullmatch(where)
            row = next((row for row in bench_rows if row.name == row_name), None)
            if row is None or match is None or match["corner"] not in names:
                raise CrossingError(f"{source}: the values hold row {row_name} at {where!r}, which the study did not run")
            changes = match["changes"].strip()
            if changes != row.changes:
                raise CrossingError(f"row {row_name} at {where!r} was judged at {changes or 'its own conditions'}, "
                                    f"not at {row.changes or 'its own conditions'}")
            found[row_name, match["corner"]] = value

        # A voided run leaves its rows out of values.csv at every crossing, so the
        # other crossings' figures are read from the run lines that signoff printed.
        if any(runs[key] for key in wanted):
            found = printed_figures(text, bench, bench_rows, source)
            printed.append(bench)
        for row in bench_rows:
            for name in names:
                if not runs[name, row.changes] and (row.name, name) not in found:
                    raise CrossingError(f"{source}: row {row.name} has no value at {name}, and its run was not voided")
        figures |= found

        for row in bench_rows:
            status = statuses.get(row.about or row.name)
            if status is None:
                raise CrossingError(f"{source}: signoff's table has no row {row.name}")
            measured = [figures[row.name, name] for name in names if (row.name, name) in figures]
            mine = ("not measured" if any(runs[name, row.changes] for name in names)
                    else "missed" if any(row.margin(value) < 0 for value in measured) else "met")
            if status != mine:
                raise CrossingError(f"{source}: signoff's table says row {row.name} was {status}, its values say {mine}")
    return Study(named_crossings, rows, figures, voided, printed)


def study_from_runs(root, plan, logs=None):
    """The study from the last signoff sim runs of each bench."""
    root = Path(root)
    logs = Path(logs or root / plan.block.folder)
    results = {}
    for bench in plan.block.benches:
        spec = root / "build" / "signoff" / f"{plan.block.study}.sim.{bench}" / "spec"
        log = logs / f"{bench}.log"
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CrossingError(f"{log}: cannot read the run's output ({error})") from error
        results[bench] = (read_values(spec / "values.csv"), read_statuses(spec / "table.md"), text, str(log))
    study = gather(plan.rows, named(plan.limits), results)
    study.left_out = plan.left_out
    return study


# running the study

def snapshot(root, config, out, benches):
    """Copy the layouts and decks into the study's own folder. A make build elsewhere empties
    build/gds and build/benches, and every bench must see the same layout."""
    import klayout.db as db

    root = Path(root)
    inputs = Path(out) / "inputs"
    shutil.rmtree(inputs, ignore_errors=True)
    inputs.mkdir(parents=True)
    copies = {}
    files = [(cell["layout"], cell.get("name")) for cell in config.get("cell", []) if "layout" in cell]
    files += [(bench["deck"], None) for bench in config.get("bench", []) if bench.get("name") in benches]
    for path, cell in files:
        source = root / path
        if not source.is_file():
            raise CrossingError(f"{path} is missing: run make build first")
        copy = inputs / source.name
        shutil.copyfile(source, copy)
        copies[path] = str(copy.relative_to(root))

        # a layout copied while a build rewrites it reads short
        if cell is not None:
            layout = db.Layout()
            try:
                layout.read(str(copy))
            except RuntimeError as error:
                raise CrossingError(f"{path}: cannot read the layout ({error})") from error
            if layout.cell(cell) is None:
                raise CrossingError(f"{path} holds no cell {cell}")
    return copies


def sim_options(plan):
    # Rows over mismatch samples run at their own corners only, so they stay out of the crossings.
    return ["--samples", "0"] if plan.left_out else []


def run(root, plan, out):
    """Write the study configuration and run signoff sim once for each bench."""
    root = Path(root).resolve()
    out = (root / out).resolve()
    copies = snapshot(root, plan.config, out, plan.block.benches)
    config = out / f"{plan.block.study}.toml"
    config.write_text(study_config(plan.config, plan.limits, copies, plan.block))

    for bench in plan.block.benches:
        log = out / f"{bench}.log"
        with log.open("w") as handle:
            done = subprocess.run(["signoff", "sim", str(config.relative_to(root)), bench, *sim_options(plan)], cwd=root,
                                  stdout=handle, stderr=subprocess.STDOUT)
        # exit 1 is a voided run or a missed row, which the report lists
        if done.returncode not in (0, 1):
            raise CrossingError(f"signoff sim of {bench} exited with {done.returncode}; see {log}")


# the report

def _number(value, row=None):
    """Four digits, or more where four would round a figure onto the other side of its limit."""
    digits = 4
    while row is not None and digits < 12 and (row.margin(float(f"{value:.{digits}g}")) < 0) != (row.margin(value) < 0):
        digits += 1
    return f"{value:.{digits}g}"


def _list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"{indent}* - {row[0]}".rstrip())
        lines += [f"{indent}  - {cell}".rstrip() for cell in row[1:]]
    return lines


def _plain(text):
    """signoff's words with the characters that rst would read as markup escaped."""
    return re.sub(r"([\\*`_|])", r"\\\1", text)


def _crossings(count):
    return "One crossing" if count == 1 else f"{count} crossings"


def _where(crossing):
    return f"{crossing.process}, {crossing.temp} C, {crossing.vdd:.1f} V, passives {crossing.passives}"


def _series(words):
    return " and ".join(filter(None, [", ".join(words[:-1]), words[-1]]))


def _held(row):
    """The paragraph on a row whose limits set the conditions it is judged at."""
    units = {"vdd": " V", "temp": " C"}
    held = ", ".join(f"{key} = {value:g}{units.get(key, '')}" if isinstance(value, (int, float)) else f"{key} = {value}"
                     for key, value in row.at)
    text = (f"Note that the ``{row.name}`` row is judged at {held} at every crossing, because its row in the "
            "limits file sets ``at``.")
    noun = "current" if row.unit.endswith("A") else "figure"
    axes = {key for key, _ in row.at} & {"vdd", "temp"}
    if axes == {"vdd"}:
        text += (" Its figure does not follow the crossing's own supply, so the three supplies of one MOS corner, "
                 f"temperature and passive corner give the same {noun}.")
    elif axes == {"temp"}:
        text += (" Its figure does not follow the crossing's own temperature, so the three temperatures of one MOS "
                 f"corner, supply and passive corner give the same {noun}.")
    elif axes:
        text += (" Its figure follows neither the crossing's own supply nor its temperature, so the nine crossings "
                 f"of one MOS corner and passive corner give the same {noun}.")
    return text


def render(study, run_text, config, limits="the limits file", block=LNA, extraction="R/C-extracted"):
    run_text = " ".join(str(run_text).split())
    if not run_text:
        raise CrossingError("the run that made the figures must be named")
    by_name = {name: crossing for crossing, name in study.crossings}
    locked = sum(crossing.name != name for crossing, name in study.crossings)
    heading = f"Crossing study of {block.title}"
    runs = _series([f"``{bench}``" for bench in block.benches]) + (" bench" if len(block.benches) == 1 else " benches")
    options = " --samples 0" if study.left_out else ""

    lines = [f".. written by {GENERATOR}; do not edit", "",
             heading, "=" * len(heading), "",
             f"Before {block.title}'s corners count as closed, we run its {runs} "
             f"once at every crossing of the specification's ranges, {len(study.crossings)} crossings in all. They cross "
             "the MOS corners tt, ss and ff, the temperatures -20, 27 and 85 C, the supplies 3.0, 3.3 and 3.6 V, and "
             "three passive corners, in which rppd and MIM are both typ, both wcs or both bcs. The study holds the "
             f"{locked} locked corners of ``{limits}`` under their own names and names the others by MOS corner, "
             "temperature, supply and passives, so ``ss_m20_3v0_wcs`` is ss at -20 C and 3.0 V with wcs passives.", "",
             f"Every run is on the {extraction} layout, with one ngspice thread a run, by ``signoff sim {config} "
             f"BENCH{options}``. The study copies the layout and the decks next to its configuration before the first run, "
             "so a build elsewhere cannot change them halfway. It does not run in CI.", "",
             f"The figures come from {run_text}.", ""]
    for row in study.rows:
        if row.at:
            lines += [_held(row), ""]
    if study.left_out:
        one = len(study.left_out) == 1
        rows = _series([f"``{name}``" for name in study.left_out])
        lines += [f"The {rows} {'row is' if one else 'rows are'} judged over mismatch samples at "
                  f"{'its' if one else 'their'} own corners, not at each crossing, so the study leaves "
                  f"{'it' if one else 'them'} out and runs every bench with ``--samples 0``.", ""]

    # worst cases
    lines += ["Worst cases", "-----------", "",
              "The margin is the distance of the worst figure inside its limit, negative outside it.", ""]
    table = []
    for row in study.rows:
        found = study.worst(row)
        kind = "stretch" if row.stretch else "binding"
        if found is None:
            table.append([row.name, row.limit, row.unit, "", "", "", f"not measured ({kind})"])
            continue
        name, value, margin = found
        verdict = "met" if margin >= 0 else "missed"
        tied = sum(figure == value for (row_name, _), figure in study.figures.items() if row_name == row.name) - 1
        where = f"``{name}``" + f" and {tied} more with the same figure" * bool(tied)
        table.append([row.name, row.limit, row.unit, _number(value, row), where, _number(margin), f"{verdict} ({kind})"])
    lines += _list_table(["Row", "Limit", "Unit", "Worst", "Crossing", "Margin", "Status"], table) + [""]

    # misses and voided runs
    lines += ["Misses", "------", ""]
    misses = study.misses()
    if not misses and not study.voided:
        lines += ["Every run gave its figures, and every crossing meets every binding row.", ""]
    if study.voided:
        lines += [f"{_crossings(len(study.voided))} had voided runs, and the figures of those benches are missing there:", ""]
        lines += _list_table(["Crossing", "Conditions", "Bench", "signoff's reason"],
                             [[f"``{name}``", _where(by_name[name]), bench, _plain(reason)]
                              for name in by_name if name in study.voided for bench, reason in study.voided[name]])
        lines += [""]
        if study.printed:
            lines += [f"A voided run empties its rows in values.csv, so the other figures of {', '.join(study.printed)} "
                      "are read from the run lines that ``signoff sim`` printed, which hold five digits.", ""]
    if misses:
        crossed = list(dict.fromkeys(name for name, _, _ in misses))
        verb = "misses" if len(crossed) == 1 else "miss"
        lines += [f"{_crossings(len(crossed))} {verb} a binding row:", ""]
        lines += _list_table(["Crossing", "Conditions", "Row", "Figure", "Limit", "Margin"],
                             [[f"``{name}``", _where(by_name[name]), row.name, f"{_number(value, row)} {row.unit}",
                               row.limit, _number(row.margin(value))] for name, row, value in misses])
        lines += [""]
    for row in study.rows:
        if not row.stretch:
            continue
        count = sum(1 for name, missed, _ in study.misses(binding=False) if missed is row)
        if count:
            lines += [f"The stretch row ``{row.name}`` ({row.limit} {row.unit}) is missed at {count} of "
                      f"{len(study.crossings)} crossings. It gates nothing.", ""]

    # every crossing
    lines += ["Every crossing", "--------------", "",
              "A binding figure outside its limit is marked missed, and a voided run is marked voided.", ""]
    header = ["Crossing", "MOS", "Temp (C)", "Supply (V)", "Passives",
              *(f"{block.column(row)} ({row.unit})" for row in study.rows)]
    table = []
    for crossing, name in study.crossings:
        cells = [f"``{name}``", crossing.process, f"{crossing.temp}", f"{crossing.vdd:.1f}", crossing.passives]
        benches = {label.split()[0] for label, _ in study.voided.get(name, [])}
        for row in study.rows:
            value = study.figures.get((row.name, name))
            if value is None:
                cells.append("voided" if row.bench in benches else "")
            elif not row.stretch and row.margin(value) < 0:
                cells.append(f"{_number(value, row)} missed")
            else:
                cells.append(_number(value, row))
        table.append(cells)
    lines += _list_table(header, table)
    return "\n".join(lines) + "\n"


def summary(study):
    lines = []
    for row in study.rows:
        found = study.worst(row)
        if found is not None:
            name, value, margin = found
            lines.append(f"{row.name}: worst {_number(value, row)} {row.unit} at {name}, margin {_number(margin)}"
                         + " (stretch)" * row.stretch)
    for name, reasons in study.voided.items():
        lines += [f"voided: {bench} at {name}: {reason}" for bench, reason in reasons]
    lines += [f"missed: {row.name} at {name}: {_number(value, row)} {row.unit} ({row.limit})" for name, row, value in study.misses()]
    return "\n".join(lines)
