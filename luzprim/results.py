"""The specification table of a signoff run, as an rst page for the design documents."""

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
