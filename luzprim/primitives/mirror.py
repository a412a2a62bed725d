"""Interdigitated MOS current mirror, cascoded or plain, with one or more output groups."""

import math
from dataclasses import dataclass, fields

from .. import kit, views
from . import mos_array
from .mos_array import DUMMY, Finger, Row, nm

GENERATOR = "luzprim.primitives.mirror"

# reference and output units of the mirror row; the cascodes take the lower-case keys
REFERENCE, OUTPUT = "R", "O"

# output groups when out is a tuple, first group first; D, O and R are taken
GROUP_KEYS = "ABCEFGHIJKLMNPQSTUVWXYZ"

FORMS = ("shared", "separate")
OPTIONS = {"cascode": True, "sources": "shared", "cascode_gates": "shared"}


@dataclass(frozen=True)
class Group:
    key: str                # mirror unit key; its cascode takes the lower case
    units: int
    drain: str              # drain port, on the cascode or, without one, on the mirror unit
    inner: str              # mirror unit drain
    source: str
    cascode_gate: str
    prefix: str             # netlist name of a mirror unit before its number


@dataclass(frozen=True, repr=False)
class MirrorParams:
    name: str
    device: str
    w: float                # unit width, um
    l: float                # mirror length, um
    l_cascode: float = None  # cascode length, um
    ref: int = 1            # reference units, M of the ratio M:N
    out: int = 1            # output units, N of the ratio M:N, or a tuple of them, one per output group
    rows: int = 1           # mirror rows, each with its cascode row above
    dummies: int = 1        # dummy units at each row end
    cascode: bool = True
    sources: str = "shared"         # or "separate": sr for the reference, so (so1, so2, ...) for the outputs
    cascode_gates: str = "shared"   # or "separate": gc for the reference, gc1, gc2, ... for the groups

    def __repr__(self):
        # Options at their defaults stay out of the repr, which heads every view, so adding
        # an option leaves the views of every existing cell as they were.
        shown = [f"{field.name}={getattr(self, field.name)!r}" for field in fields(self)
                 if field.name not in OPTIONS or getattr(self, field.name) != OPTIONS[field.name]]
        return f"MirrorParams({', '.join(shown)})"

    def __post_init__(self):
        spec = kit.device(self.device)
        mos_array.check_count("ref", self.ref, 1)
        if isinstance(self.out, list):
            raise ValueError(f"out: {self.out!r} is a list; give a tuple, one count per output group")
        if isinstance(self.out, tuple):
            if not self.out:
                raise ValueError("out: () holds no output group")
            if len(self.out) > len(GROUP_KEYS):
                raise ValueError(f"out: {len(self.out)} output groups, above the limit of {len(GROUP_KEYS)}")
            for number, units in enumerate(self.out, 1):
                mos_array.check_count(f"out: group {number}", units, 1)
        else:
            mos_array.check_count("out", self.out, 1)
        for name in ("rows", "dummies"):
            mos_array.check_count(name, getattr(self, name), 1)
        if not isinstance(self.cascode, bool):
            raise ValueError(f"cascode: {self.cascode!r} is neither True nor False")
        for name in ("sources", "cascode_gates"):
            if getattr(self, name) not in FORMS:
                raise ValueError(f"{name}: {getattr(self, name)!r} is neither 'shared' nor 'separate'")
        if self.cascode_gates == "separate" and not self.cascode:
            raise ValueError("cascode_gates: 'separate' needs cascode = True")
        if self.cascode_gates == "separate" and not self.grouped:
            raise ValueError(f"cascode_gates: 'separate' needs out as a tuple of groups, "
                             f"such as ({self.out},) for one group")
        self._check_placement()
        mos_array.check_length("l", self.l, spec.l_min)
        if self.cascode or self.l_cascode is not None:
            mos_array.check_length("l_cascode", self.l_cascode, spec.l_min)
        mos_array.check_width("w", self.w, self.device, self.sd_track_count, self.gate_track_count)

    def _check_placement(self):
        nearest = nearest_text(self.ref, self.out, self.rows)
        if self.ref % self.rows:
            raise ValueError(f"ref: {self.ref} units cannot be spread evenly over rows = {self.rows}; {nearest}")
        for number, units in enumerate(self.outputs, 1):
            if units % self.rows:
                counted = f"group {number}, {units} unit{'s' if units > 1 else ''}," if self.grouped else f"{units} units"
                raise ValueError(f"out: {counted} cannot be spread evenly over rows = {self.rows}; {nearest}")
        if drawable(self.ref, self.out, self.rows):
            return
        ref_per_row = self.ref // self.rows
        out_per_row = [units // self.rows for units in self.outputs]
        if not self.grouped:
            raise ValueError(
                f"ref: {ref_per_row} reference and {out_per_row[0]} output units in a row, both odd, cannot be "
                f"interdigitated about a common centroid in an odd number of rows ({self.rows}); {nearest}")
        odd = sum(count % 2 for count in [ref_per_row] + out_per_row)
        raise ValueError(
            f"out: {ref_per_row} reference and {', '.join(map(str, out_per_row))} output units in a row, "
            f"{odd} of these counts odd, cannot be interdigitated about a common centroid in an odd number "
            f"of rows ({self.rows}); {nearest}")

    @property
    def grouped(self):
        return isinstance(self.out, tuple)

    @property
    def outputs(self):
        """Units of each output group."""
        return self.out if self.grouped else (self.out,)

    @property
    def ratio(self):
        ratios = tuple(units / self.ref for units in self.outputs)
        return ratios if self.grouped else ratios[0]

    def groups(self):
        """The reference, then each output group."""
        def group(key, units, drain, inner, source, cascode_gate, prefix):
            return Group(key, units, drain, inner if self.cascode else drain, source, cascode_gate, prefix)

        separate = self.sources == "separate"
        found = [group(REFERENCE, self.ref, "dr", "xr", "sr" if separate else "s", "gc", "R")]
        if not self.grouped:
            found.append(group(OUTPUT, self.out, "do", "xo", "so" if separate else "s", "gc", "O"))
            return found
        for number, (key, units) in enumerate(zip(GROUP_KEYS, self.out), 1):
            cascode_gate = f"gc{number}" if self.cascode_gates == "separate" else "gc"
            found.append(group(key, units, f"do{number}", f"xo{number}", f"so{number}" if separate else "s",
                               cascode_gate, f"O{number}_"))
        return found

    @property
    def source_nets(self):
        return tuple(dict.fromkeys(group.source for group in self.groups()))

    @property
    def cascode_gate_nets(self):
        return tuple(dict.fromkeys(group.cascode_gate for group in self.groups())) if self.cascode else ()

    @property
    def mirror_tracks(self):
        """Mirror row tracks, bottom to top: the reference drain, the sources, the output drains."""
        reference, *outputs = self.groups()
        return (reference.inner,) + self.source_nets + tuple(group.inner for group in outputs)

    @property
    def cascode_tracks(self):
        """Cascode row tracks, bottom to top: dr and xr, then the inner nets and drains of the outputs."""
        reference, *outputs = self.groups()
        return ((reference.drain, reference.inner) + tuple(group.inner for group in outputs)
                + tuple(group.drain for group in outputs))

    @property
    def sd_track_count(self):
        return max(len(self.mirror_tracks), len(self.cascode_tracks) if self.cascode else 0)

    @property
    def gate_track_count(self):
        return max(1, len(self.cascode_gate_nets))

    @property
    def bars(self):
        """Metal3 bars from the array outward: sources, g, inner nets, cascode gates, drains."""
        drains = tuple(group.drain for group in self.groups())
        inner = tuple(group.inner for group in self.groups()) if self.cascode else ()
        return self.source_nets + ("g",) + inner + self.cascode_gate_nets + drains

    @property
    def ports(self):
        drains = tuple(group.drain for group in self.groups())
        return drains + ("g",) + self.cascode_gate_nets + self.source_nets + ("b",)

    def fingers(self):
        width = nm(self.w)
        table = {}
        for group in self.groups():
            table[group.key] = Finger(group.inner, "g", group.source, width)
            if self.cascode:
                table[group.key.lower()] = Finger(group.drain, group.cascode_gate, group.inner, width)
        table[DUMMY] = Finger("b", "b", "b", width)
        return table

    def unit_names(self):
        """Netlist name of each unit key before the unit's number."""
        names = {DUMMY: DUMMY}
        for group in self.groups():
            names[group.key] = group.prefix
            names[group.key.lower()] = f"C{group.prefix}"
        return names

    def pattern_counts(self):
        """Each key's units and the parameter that sets them, for explicit rows."""
        counts = {REFERENCE: (self.ref, f"ref = {self.ref}")}
        for group in self.groups()[1:]:
            counts[group.key] = (group.units, f"out = {self.out}")
        return counts

    def patterns(self):
        """Mirror rows of unit keys, each a palindrome or the reverse of its partner row."""
        per_row = _row_pattern([(group.key, group.units // self.rows) for group in self.groups()])
        patterns = []
        for number in range(self.rows):
            # rows pair off from the outside in, the second of each pair reversed
            partner = self.rows - 1 - number
            patterns.append(per_row if number <= partner else per_row[::-1])
        return patterns


def _counts(ref, out):
    return (ref,) + (out if isinstance(out, tuple) else (out,))


def drawable(ref, out, rows):
    """Whether ref and out units share out evenly over rows with a common centroid.

    out is a count or a tuple of counts, one per output group. Rows pair off as mirror
    images, and with an odd count the middle row has no partner, so it must read the same
    both ways, which a row that holds more than one odd count cannot.
    """
    counts = _counts(ref, out)
    if any(count % rows for count in counts):
        return False
    return not (rows % 2 and sum((count // rows) % 2 for count in counts) > 1)


def nearest_ratio(ref, out, rows):
    """The fewest units at the ratio ref:out that the rows can draw, as (ref, out)."""
    counts = _counts(ref, out)
    common = math.gcd(*counts)
    counts = [count // common for count in counts]
    factor = next(factor for factor in range(1, 2 * rows + 1)
                  if drawable(factor * counts[0], tuple(factor * count for count in counts[1:]), rows))
    scaled = tuple(factor * count for count in counts)
    return scaled[0], (scaled[1:] if isinstance(out, tuple) else scaled[1])


def nearest_text(ref, out, rows):
    nearest_ref, nearest_out = nearest_ratio(ref, out, rows)
    if isinstance(out, tuple):
        return f"the nearest counts that rows = {rows} can draw are ref = {nearest_ref}, out = {nearest_out}"
    return f"the nearest ratio that rows = {rows} can draw is {nearest_ref}:{nearest_out}"


def _spread(counts):
    """The units of every key spread evenly, the first key's over the rest, and theirs likewise."""
    (key, count), *rest = counts
    if not rest:
        return key * count
    others = iter(_spread(rest))
    total = count + sum(units for _key, units in rest)
    return "".join(key if (index + 1) * count // total > index * count // total else next(others)
                   for index in range(total))


def _row_pattern(counts):
    """Half of every count, the odd units in the middle, and the half reversed.

    With at most one odd count the row is a palindrome. With more, the middle holds one
    unit of each odd count and the row needs a partner row that reverses it.
    """
    odd = [(key, 1) for key, count in counts if count % 2]
    half = _spread([(key, count // 2) for key, count in counts])
    return half + (_spread(odd) if odd else "") + half[::-1]


def rows(params, patterns):
    """Each mirror row with its cascode row above, in the same order.

    The second row of a pair that reverses its partner takes the partner's islands
    reversed, so the diffusion gaps mirror too and every group keeps its centroid.
    """
    fingers = params.fingers()
    drawn = []
    for number, pattern in enumerate(patterns):
        partner = patterns[len(patterns) - 1 - number]
        mirrored = number > len(patterns) - 1 - number and pattern == partner[::-1] and pattern != partner
        row_patterns = [(pattern, nm(params.l), params.mirror_tracks, ("g",))]
        if params.cascode:
            row_patterns.append((pattern.lower(), nm(params.l_cascode), params.cascode_tracks,
                                 params.cascode_gate_nets))
        for row_pattern, length, sd_tracks, gate_tracks in row_patterns:
            lengths = None
            if mirrored:
                partner_islands = mos_array.islands(row_pattern[::-1], fingers)
                lengths = tuple(len(keys) for keys, _stripes in reversed(partner_islands))
            drawn.append(Row(row_pattern, length, sd_tracks, gate_tracks, lengths))
    return drawn


def draw_mirror(params, patterns):
    """Draw the mirror for explicit rows of unit keys; mirror passes its own."""
    mos_array.check_patterns(patterns, params.rows, params.pattern_counts())
    return mos_array.draw_array(params.name, params.device, params.fingers(), rows(params, patterns),
                                params.dummies, params.bars, params.ports)


def netlist(params, patterns=None):
    """One device per drawn unit, ng = 1, and the dummies with every terminal on the body."""
    spec = kit.device(params.device)
    fingers = params.fingers()
    names = params.unit_names()
    instances = []
    count = {}
    for row in rows(params, patterns or params.patterns()):
        for key in [DUMMY] * params.dummies + list(row.pattern) + [DUMMY] * params.dummies:
            prefix = names[key]
            count[prefix] = count.get(prefix, 0) + 1
            finger = fingers[key]
            nets = (finger.drain, finger.gate, finger.source, "b")
            instances.append(views.mos(f"M{prefix}{count[prefix]}", spec.model, *nets, finger.width, row.length))
    return instances


def symbol_pins(params):
    supply_side = "top" if kit.device(params.device).well == "nwell" else "bottom"

    def side(port):
        if port == "b":
            return "bottom"
        if port.startswith("g"):
            return "left"
        if port.startswith("d"):
            return "right"
        return supply_side

    return [(port, side(port)) for port in params.ports]


def mirror(params):
    layout, top, ports = draw_mirror(params, params.patterns())
    instances = netlist(params)
    generator = f"{GENERATOR} from {params!r}"
    return views.drawn_cell(params.name, layout, top, ports, instances, symbol_pins(params), generator)
