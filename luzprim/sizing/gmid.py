"""Read the gm/ID tables written by luzprim.sizing.sweep and look points up in them."""

import math
import numbers
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff")
COLUMNS = (
    ("l", "um"),
    ("vds", "V"),
    ("vgs", "V"),
    ("id_w", "A/m"),
    ("gm_id", "1/V"),
    ("gds_id", "1/V"),
    ("cgg_w", "F/m"),
    ("cgd_w", "F/m"),
    ("cdd_w", "F/m"),
    ("sid_100k_w", "A^2/(Hz*m)"),
    ("sid_1m_w", "A^2/(Hz*m)"),
)
UNITS = dict(COLUMNS)
NAMES = [name for name, _ in COLUMNS]

# L and VDS closer than this to a table value are taken as that value
SNAP = 1e-9

Point = namedtuple("Point", NAMES[2:])

IDENTITY = re.compile(r"#\s*device\s+(\S+)\s+corner\s+(\S+)\s+temp\s+(\S+)\s*$")


class TableError(ValueError):
    pass


def header_line():
    return " ".join(f"{name}[{unit}]" for name, unit in COLUMNS)


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp}.txt"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the table ({error})") from error

    identity, columns, rows = None, None, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            match = IDENTITY.match(stripped)
            if match:
                if identity is not None:
                    raise TableError(f"{where}: a second device line")
                identity = _identity(where, *match.groups())
            continue
        if columns is None:
            columns = _columns(where, stripped.split())
            if identity is None:
                raise TableError(f"{where}: no '# device NAME corner NAME temp C' line above the column header")
            continue
        rows.append((number, _values(where, stripped.split(), columns)))

    if columns is None:
        raise TableError(f"{path}: no column header")
    if not rows:
        raise TableError(f"{path}: the table holds no rows")
    return Table(path, *identity, rows)


def load_set(folder, device, corner, temp):
    path = Path(folder) / table_name(device, corner, temp)
    table = load(path)
    if (table.device, table.corner, table.temp) != (device, corner, temp):
        raise TableError(f"{path}: holds {table.device} at {table.corner} and {table.temp} C, "
                         f"not {device} at {corner} and {temp} C")
    return table


def _identity(where, device, corner, temp):
    if device not in DEVICES:
        raise TableError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"{where}: corner {corner!r} is not one of {', '.join(CORNERS)}")
    try:
        value = float(temp)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{where}: temp {temp!r} is not a number of degrees C")
    return device, corner, int(value) if value.is_integer() else value


def _columns(where, tokens):
    names = []
    for token in tokens:
        match = re.fullmatch(r"(\w+)\[(.+)\]", token)
        if not match or UNITS.get(match[1]) != match[2]:
            raise TableError(f"{where}: column {token!r} is not one of {header_line()}")
        if match[1] in names:
            raise TableError(f"{where}: column {match[1]} appears twice")
        names.append(match[1])
    missing = [name for name in NAMES if name not in names]
    if missing:
        raise TableError(f"{where}: no column {', '.join(missing)} in the header")
    return names


def _values(where, tokens, columns):
    if len(tokens) != len(columns):
        raise TableError(f"{where}: {len(tokens)} values under {len(columns)} columns")
    row = {}
    for name, token in zip(columns, tokens):
        try:
            value = float(token)
        except ValueError:
            raise TableError(f"{where}: {name} {token!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{where}: {name} {token!r} is not a positive finite number")
        row[name] = value
    return row


class Curve:
    """One (L, VDS) curve, rows sorted by VGS."""

    def __init__(self, path, l, vds, rows):
        self.path, self.l, self.vds = path, l, vds
        rows = sorted(rows, key=lambda item: item[1]["vgs"])
        if len(rows) < 2:
            raise TableError(f"{path}:{rows[0][0]}: a single row at l {l:g} um, vds {vds:g} V")
        for (before, first), (number, second) in zip(rows, rows[1:]):
            if second["vgs"] == first["vgs"]:
                raise TableError(f"{path}:{number}: vgs {second['vgs']:g} V repeats line {before}")
            if second["id_w"] <= first["id_w"]:
                raise TableError(f"{path}:{number}: id_w does not rise with vgs at l {l:g} um, vds {vds:g} V")
        self.columns = {name: np.array([row[name] for _, row in rows]) for name in NAMES[2:]}

        # The falling side of gm/ID, walked down in VGS from the top to its peak. Some PMOS
        # curves have a second, weak-inversion hump below that peak, which the walk leaves
        # out. Equal neighbours from the table's rounding are dropped to keep the key strict.
        gm_id = self.columns["gm_id"]
        peak = len(gm_id) - 1
        while peak > 0 and gm_id[peak - 1] >= gm_id[peak]:
            peak -= 1
        keep = [peak]
        for index in range(peak + 1, len(gm_id)):
            if gm_id[index] < gm_id[keep[-1]]:
                keep.append(index)
        self.falling = np.array(keep[::-1])

    def at(self, key, value):
        if key == "id_w":
            order = np.arange(len(self.columns["id_w"]))
        else:
            order = self.falling
        keys = self.columns[key][order]
        if not keys[0] <= value <= keys[-1]:
            raise TableError(f"{self.path}: {key} {value:g} {UNITS[key]} is outside the {keys[0]:.4g} to "
                             f"{keys[-1]:.4g} {UNITS[key]} the table holds at l {self.l:g} um, vds {self.vds:g} V")
        upper = min(int(np.searchsorted(keys, value, side="left")), len(keys) - 1)
        lower = max(upper - 1, 0)
        share = 0.0 if keys[upper] == keys[lower] else (value - keys[lower]) / (keys[upper] - keys[lower])
        return {name: float((1 - share) * column[order[lower]] + share * column[order[upper]])
                for name, column in self.columns.items()}


class Table:
    def __init__(self, path, device, corner, temp, rows):
        self.path, self.device, self.corner, self.temp = path, device, corner, temp
        groups = {}
        for number, row in rows:
            groups.setdefault((row["l"], row["vds"]), []).append((number, row))
        self.lengths = tuple(sorted({l for l, _ in groups}))
        self.vds = tuple(sorted({vds for _, vds in groups}))
        for l in self.lengths:
            for vds in self.vds:
                if (l, vds) not in groups:
                    raise TableError(f"{path}: no rows at l {l:g} um, vds {vds:g} V")
        self.curves = {key: Curve(path, *key, group) for key, group in groups.items()}

    def __repr__(self):
        return f"Table({str(self.path)!r}, {self.device}, {self.corner}, {self.temp} C)"

    def at(self, l, vds, gm_id=None, id_w=None):
        """Every column at one point, found by gm/ID or by ID/W, interpolated in VGS, L and VDS."""
        if (gm_id is None) == (id_w is None):
            raise TableError(f"{self.path}: give exactly one of gm_id and id_w")
        key, value = ("gm_id", gm_id) if id_w is None else ("id_w", id_w)
        for name, number in (("l", l), ("vds", vds), (key, value)):
            if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number):
                raise TableError(f"{self.path}: {name} {number!r} is not a finite number")

        lengths = _bracket(self.path, "l", self.lengths, l)
        voltages = _bracket(self.path, "vds", self.vds, vds)
        by_vds = []
        for vds_value, vds_share in voltages:
            by_length = [(self.curves[(l_value, vds_value)].at(key, value), l_share)
                         for l_value, l_share in lengths]
            by_vds.append((_blend(by_length), vds_share))
        point = _blend(by_vds)
        point[key] = value
        return Point(**point)


def _bracket(path, axis, values, x):
    """The one or two table values around x, with their weights."""
    if x < values[0] - SNAP or x > values[-1] + SNAP:
        raise TableError(f"{path}: {axis} {x:g} {UNITS[axis]} is outside the {values[0]:g} to "
                         f"{values[-1]:g} {UNITS[axis]} the table holds")
    for value in values:
        if abs(x - value) <= SNAP:
            return [(value, 1.0)]
    upper = next(index for index, value in enumerate(values) if value > x)
    low, high = values[upper - 1], values[upper]
    share = (x - low) / (high - low)
    return [(low, 1 - share), (high, share)]


def _blend(parts):
    return {name: sum(share * part[name] for part, share in parts) for name in parts[0][0]}


def table_source(folder):
    """A cached lookup of the tables in a folder by device, process and temperature."""
    loaded = {}

    def tables(device, process, temp):
        key = (device, process, temp)
        if key not in loaded:
            loaded[key] = load_set(folder, device, process, temp)
        return loaded[key]
    return tables
