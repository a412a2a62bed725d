"""The specification table of a signoff run, as an rst page for the design documents."""

import csv
import math
import re
from pathlib import Path

GENERATOR = "luzprim.results (python -m luzprim results)"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
# a cell boundary is a bar that no backslash escapes
BAR = re.compile(r"(?<!\\)\|")


class ResultsError(ValueError):
    pass


def read_table(path):
    """The rows of signoff's spec/table.md, each a tuple in the order of COLUMNS."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultsError(f"{path}: cannot read the table ({error})") from error
    if len(lines) < 3:
        raise ResultsError(f"{path}: no rows")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise ResultsError(f"{path}: line {number} is not a table row: {line!r}")
        return tuple(cell.strip().replace("\\|", "|") for cell in BAR.split(line[1:-1]))

    header = cells(lines[0], 1)
    if header != COLUMNS:
        raise ResultsError(f"{path}: columns {header} are not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        row = cells(line, number)
        if len(row) != len(COLUMNS):
            raise ResultsError(f"{path}: line {number} has {len(row)} cells, not {len(COLUMNS)}")
        rows.append(row)
    return rows


def render(rows, run):
    run = " ".join(str(run).split())
    if not run:
        raise ResultsError("the run that made the table must be named")
    lines = [f".. written by {GENERATOR}; do not edit", "", f"The figures come from {run}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [COLUMNS] + list(rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


# figures at each corner, from spec/values.csv

CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives")
WHERE = re.compile(r"(?P<corner>[a-z_]+)(?P<rest>(?: [a-z_]+=\S+)*|, 3sigma of \d+ samples| sample \d+)")
LIMIT = re.compile(r"^(?:at least (?P<low>-?[\d.]+))?(?:, )?(?:at most (?P<high>-?[\d.]+))?$")


def read_records(path, columns=("row", "where", "value", "unit")):
    """The lines of signoff's spec/values.csv as (line number, record), each value a finite number."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ResultsError(f"{path}: cannot read the values ({error})") from error
    if not records or not set(columns) <= set(records[0]):
        raise ResultsError(f"{path}: no values with the columns {', '.join(columns)}")
    found = []
    for number, record in enumerate(records, 2):
        try:
            record["value"] = float(record["value"])
        except (TypeError, ValueError) as error:
            raise ResultsError(f"{path}: line {number}: value {record['value']!r} is not a number") from error
        if not math.isfinite(record["value"]):
            raise ResultsError(f"{path}: line {number}: value {record['value']} is not finite")
        found.append((number, record))
    return found


def read_values(path):
    """The rows of signoff's spec/values.csv as (row, where, value, unit)."""
    return [(record["row"], record["where"], record["value"], record["unit"]) for _number, record in read_records(path)]


def by_corner(values):
    """Each row's figure at each corner: the value, |mean| + 3 sigma of a 3-sigma pair, or the
    least and greatest of the samples. Rows with no corner, such as the area, are left out."""
    gathered = {}
    units = {}
    for row, where, value, unit in values:
        match = WHERE.fullmatch(where)
        if match is None or match["corner"] not in CORNERS:
            continue
        units[row] = unit
        kind = "3sigma" if "3sigma" in match["rest"] else "sample" if "sample" in match["rest"] else "value"
        gathered.setdefault(row, {}).setdefault(match["corner"], (kind, []))[1].append(value)

    table = {}
    for row, corners in gathered.items():
        table[row] = {}
        for corner, (kind, found) in corners.items():
            if kind == "value" and len(found) == 1:
                table[row][corner] = f"{found[0]:.4g}"
            elif kind == "3sigma" and len(found) == 2:
                table[row][corner] = f"{max(abs(value) for value in found):.4g}"
            elif kind == "sample":
                table[row][corner] = f"{min(found):.4g} to {max(found):.4g}"
            else:
                raise ResultsError(f"row {row} at {corner}: {len(found)} values of kind {kind}")
    return table, units


def margin(limit, worst):
    """The worst figure's distance inside its limit, negative outside, and that distance as a
    fraction of the limit's size; None for a row with no worst figure."""
    match = LIMIT.fullmatch(limit.strip())
    if match is None or not (match["low"] or match["high"]):
        raise ResultsError(f"limit {limit!r} is neither 'at least X' nor 'at most Y' nor both")
    if not worst.strip():
        return None
    try:
        value = float(worst)
    except ValueError as error:
        raise ResultsError(f"worst figure {worst!r} is not a number") from error
    distances = []
    if match["low"]:
        distances.append((value - float(match["low"]), abs(float(match["low"]))))
    if match["high"]:
        distances.append((float(match["high"]) - value, abs(float(match["high"]))))
    distance, size = min(distances)
    return distance, distance / size if size else None


def render_corners(rows, values, run):
    """The rst page: the figures at each corner, then each row's worst figure and margin."""
    page = render(rows, run).rstrip("\n").splitlines()
    table, units = by_corner(values)
    if not table:
        raise ResultsError("the values hold no figure at any corner")
    lines = page + ["", "Each row at each corner. An offset is |mean| + 3 sigma of its samples, and a row run on",
                    "mismatch samples at one corner gives their least and greatest.", "",
                    ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Row")
    lines += ["     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for row in table:
        lines.append(f"   * - {row}")
        lines.append(f"     - {units[row]}")
        lines += [f"     - {table[row].get(corner, '')}" if table[row].get(corner) else "     -" for corner in CORNERS]

    lines += ["", "Margins of the worst figure to each limit.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Row", "     - Limit", "     - Worst", "     - Unit", "     - Margin"]
    for row in rows:
        found = margin(row[1], row[2])
        text = "" if found is None else (f"{found[0]:.4g}" + (f" ({found[1] * 100:.1f} %)" if found[1] is not None else ""))
        lines += [f"   * - {row[0]}", f"     - {row[1]}", f"     - {row[2]}" if row[2] else "     -",
                  f"     - {row[3]}", f"     - {text}" if text else "     -"]
    return "\n".join(lines) + "\n"
