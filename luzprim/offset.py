"""The offset spread on the schematic against the spread after extraction, from signoff's values."""

import csv
import math
import re
from pathlib import Path

ROW = "offset"
# signoff prints mean - 3 sigma and mean + 3 sigma for a row with statistic 3sigma
WHERE = re.compile(r"(?P<corner>[a-z_]+), 3sigma of (?P<samples>\d+) samples")
LIMIT = 1.5


class OffsetError(ValueError):
    pass


def sigma(path, netlist, corner="tt", row=ROW):
    """Sigma of a row's samples at one corner, from the 3-sigma pair in spec/values.csv."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise OffsetError(f"{path}: cannot read the values ({error})") from error
    columns = {"row", "where", "value", "unit", "netlist"}
    if not records or not columns <= set(records[0]):
        raise OffsetError(f"{path}: no values with the columns {', '.join(sorted(columns))}")

    values = []
    samples = set()
    for number, record in enumerate(records, 2):
        if record["row"] != row or record["netlist"] != netlist:
            continue
        where = WHERE.fullmatch(record["where"] or "")
        if where is None:
            raise OffsetError(f"{path}: line {number}: {record['where']!r} is no 3-sigma pair at a corner")
        if where["corner"] != corner:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise OffsetError(f"{path}: line {number}: value {record['value']!r} is not a number") from error
        if not math.isfinite(value):
            raise OffsetError(f"{path}: line {number}: value {value} is not finite")
        values.append(value)
        samples.add(int(where["samples"]))
    if len(values) != 2:
        raise OffsetError(f"{path}: {len(values)} values of row {row} at {corner} on the {netlist} netlist, "
                          "not the pair mean - 3 sigma and mean + 3 sigma")
    spread = (max(values) - min(values)) / 6
    if spread <= 0:
        raise OffsetError(f"{path}: row {row} at {corner} on the {netlist} netlist has no spread")
    return spread, samples.pop()


def compare(schematic, extracted, limit=LIMIT):
    """Whether two sigmas agree within a factor, and the factor (the larger over the smaller)."""
    for name, value in (("schematic", schematic), ("extracted", extracted)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise OffsetError(f"the {name} sigma {value!r} is not a positive number")
    factor = max(schematic, extracted) / min(schematic, extracted)
    return factor <= limit, factor
