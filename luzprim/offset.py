"""The offset spread on the schematic against the spread after extraction, from signoff's values."""

import math
import re

from . import results

ROW = "offset"
# signoff prints mean - 3 sigma and mean + 3 sigma for a row with statistic 3sigma
WHERE = re.compile(r"(?P<corner>[a-z_]+), 3sigma of (?P<samples>\d+) samples")
LIMIT = 1.5


class OffsetError(ValueError):
    pass


def sigma(path, netlist, corner="tt", row=ROW):
    """Sigma of a row's samples at one corner, from the 3-sigma pair in spec/values.csv."""
    try:
        records = results.read_records(path, ("row", "where", "value", "unit", "netlist"))
    except results.ResultsError as error:
        raise OffsetError(str(error)) from error

    values = []
    samples = set()
    for number, record in records:
        if record["row"] != row or record["netlist"] != netlist:
            continue
        where = WHERE.fullmatch(record["where"] or "")
        if where is None:
            raise OffsetError(f"{path}: line {number}: {record['where']!r} is no 3-sigma pair at a corner")
        if where["corner"] == corner:
            values.append(record["value"])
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
