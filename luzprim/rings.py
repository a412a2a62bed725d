"""Closure, tie and contacts of the guard rings around protected cells in a drawn GDS."""

import tomllib
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from . import gds, kit

KEYS = ("cell", "protects", "kind", "net")
KINDS = {
    "nwell": "n+ Activ in NWell",
    "psub": "p+ Activ on the substrate",
}
# latch-up rule on tie Activ beyond its contacts, by kind
TIE_RULES = {"nwell": "LU.d", "psub": "LU.d1"}

# Shapes of the ring's kind this close to the instance's box are a ring that is
# there but broken, so they make it open rather than not found.
NEAR_UM = 10

# Contacts grow through the loop's own diffusion step by step, so the reach is measured
# along the ring and never across its hole, as the kit's deck measures it. The deck's
# 0.21 µm steps reach 6.09 µm, while 0.2 µm steps end on the rule's value.
REACH_STEP = 200

# Tie path from the ring's contacts up to TopMetal1, lowest first
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class RingError(ValueError):
    pass


class Ring(NamedTuple):
    cell: str
    protects: str
    kind: str
    net: str

    def __str__(self):
        return f"ring {self.cell} ({self.kind} around {self.protects}, net {self.net})"


class Verdict(NamedTuple):
    ring: Ring
    passed: bool
    text: str


# ring list

def _shown(entry, key):
    if key not in entry:
        return "?"
    value = entry[key]
    return value if isinstance(value, str) and value.strip() else repr(value)


def _entry(path, number, entry):
    named = (f"{path}: entry {number}, ring {_shown(entry, 'cell')} ({_shown(entry, 'kind')} "
             f"around {_shown(entry, 'protects')}, net {_shown(entry, 'net')})")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        raise RingError(f"{named}: unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise RingError(f"{named}: missing key {', '.join(missing)}")
    for key in KEYS:
        value = entry[key]
        if not isinstance(value, str):
            raise RingError(f"{named}: {key} must be a string, not {type(value).__name__}")
        if not value.strip():
            raise RingError(f"{named}: {key} is empty")
        if value != value.strip():
            raise RingError(f"{named}: {key} {value!r} has blanks at its ends")
    if entry["kind"] not in KINDS:
        raise RingError(f"{named}: kind {entry['kind']!r} is not one of {', '.join(KINDS)}")
    if "/" in entry["cell"] or "\\" in entry["cell"]:
        raise RingError(f"{named}: cell {entry['cell']!r} must be a cell name, not a path")
    return Ring(**{key: entry[key] for key in KEYS})


def read_list(path):
    """The rings of a list file, each entry checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise RingError(f"{path}: no such ring list") from error
    except (OSError, UnicodeDecodeError) as error:
        raise RingError(f"{path}: unreadable ring list ({error})") from error
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RingError(f"{path}: garbled ring list ({error})") from error

    stray = sorted(set(document) - {"ring"})
    if stray:
        raise RingError(f"{path}: unknown key {', '.join(stray)}; the list holds only [[ring]] entries")
    entries = document.get("ring", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RingError(f"{path}: ring must be an array of tables, written [[ring]]")
    if not entries:
        raise RingError(f"{path}: no rings")

    rings = []
    for number, entry in enumerate(entries, start=1):
        ring = _entry(path, number, entry)
        if ring in rings:
            raise RingError(f"{path}: entry {number}, {ring}: listed twice")
        rings.append(ring)
    return rings


# layout

def _read(path, ring):
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise RingError(f"{ring}: {error}") from error


def _instance(top, ring, path):
    placed = [instance for instance in top.each_inst() if instance.cell.name == ring.protects]
    if not placed:
        raise RingError(f"{ring}: {ring.protects} is not placed in {ring.cell} ({path})")
    if len(placed) > 1:
        raise RingError(f"{ring}: {ring.protects} is placed {len(placed)} times in {ring.cell} ({path}); "
                        "the ring must protect one instance")
    if placed[0].bbox().empty():
        raise RingError(f"{ring}: the instance of {ring.protects} in {ring.cell} is empty ({path})")
    return placed[0]


def _region(layout, cell, name, skipped=None):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    if skipped is not None:
        shapes.unselect_cells([skipped])
    region = db.Region(shapes)
    # Corners that only touch do not join diffusion, so they must not close a loop.
    region.min_coherence = True
    return region


def _diffusion(layout, top, kind, instance):
    """Activ of the ring's own implant outside the protected instance and off GatPoly."""
    activ = _region(layout, top, "Activ", instance.cell_index)
    implant = _region(layout, top, "pSD")
    well = _region(layout, top, "NWell")
    if kind == "psub":
        selected = (activ & implant) - well
    else:
        selected = (activ - implant) & well
    # Activ under a gate is a channel, so GatPoly across the ring cuts it.
    selected -= _region(layout, top, "GatPoly")
    return selected.merged(True, 0)


class _Devices:
    """Other devices than the protected instance: Activ of any implant, poly resistors and MIM.

    Activ is cut by implant, well and gate before it is merged, and the loop under judgment
    is taken out, so a device butted to a ring stays a piece of its own. A piece of Activ
    that spans the instance's box is another ring around it, open or closed, and is left out.
    """

    def __init__(self, layout, top, instance):
        self.layout = layout
        self.top = top
        self.instance = instance
        skipped = instance.cell_index
        activ = _region(layout, top, "Activ", skipped)
        implant = _region(layout, top, "pSD")
        well = _region(layout, top, "NWell")
        poly = _region(layout, top, "GatPoly")
        rest = activ - poly
        self.activ_parts = [activ & poly]
        for doped in (rest & implant, rest - implant):
            self.activ_parts += [doped & well, doped - well]
        # The kit's poly resistors (rppd, rhigh, rsil) draw their body on PolyRes alone, and
        # GatPoly only in the heads, so the body and the GatPoly it touches are the resistor.
        bodies = _region(layout, top, "PolyRes", skipped)
        self.resistors = bodies + _region(layout, top, "GatPoly", skipped).interacting(bodies)
        self.mim = _region(layout, top, "MIM", skipped)

    def _activ(self, loop, hole):
        box = self.instance.bbox()
        pieces = db.Region()
        for part in self.activ_parts:
            for piece in (part - loop).merged(True, 0).interacting(hole).each():
                if not box.inside(piece.bbox()):
                    pieces.insert(piece)
        return pieces & hole

    def _own(self, cell, name):
        """Device shapes of one kind in a cell and below it, or in the top cell alone when cell is None."""
        def shapes(layer):
            index = self.layout.find_layer(*kit.LAYERS[layer])
            if index is None:
                return db.Region()
            return db.Region(self.top.shapes(index) if cell is None else cell.begin_shapes_rec(index))

        if name == "PolyRes":
            bodies = shapes("PolyRes")
            return bodies + shapes("GatPoly").interacting(bodies)
        return shapes(name)

    def inside(self, loop, hole_points):
        """Who owns a device in the hole: the cells of other instances, and what the top cell draws there."""
        hole = db.Region(db.Polygon(hole_points))
        found = {"Activ": self._activ(db.Region(loop), hole), "PolyRes": self.resistors & hole,
                 "MIM": self.mim & hole}
        found = {name: region for name, region in found.items() if not region.is_empty()}
        if not found:
            return set(), []

        cells = set()
        area = db.Box()
        for region in found.values():
            area += region.bbox()
        for other in self.top.each_overlapping_inst(area):
            if other.cell_index == self.instance.cell_index or other.cell.name in cells:
                continue
            for name, region in found.items():
                shapes = self._own(other.cell, name)
                placed = db.Region()
                for trans in other.cell_inst.each_cplx_trans():
                    placed += shapes.transformed(trans)
                if not (placed & region).is_empty():
                    cells.add(other.cell.name)
                    break
        drawn = [f"{what} drawn in {self.top.name}"
                 for name, what in (("Activ", "Activ"), ("PolyRes", "a poly resistor"), ("MIM", "MIM"))
                 if name in found and not (self._own(None, name) & found[name]).is_empty()]
        return cells, drawn


# closure

def _covers(points, box):
    return (db.Region(box) - db.Region(db.Polygon(list(points)))).is_empty()


def _overlaps(points, box):
    return not (db.Region(box) & db.Region(db.Polygon(list(points)))).is_empty()


def _holes(polygon):
    return [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]


def _closure(selected, box, near, material, devices):
    """The instance's own closed loops, or the words for why there are none."""
    ring = (selected - db.Region(box)).merged(True, 0)
    loops = []
    crowded = []
    shared = set()
    drawn = []
    for polygon in ring.each():
        holding = [hole for hole in _holes(polygon) if _covers(hole, box)]
        if not holding:
            continue
        cells, in_top = devices.inside(polygon, holding[0])
        if cells or in_top:
            shared |= cells
            drawn += [what for what in in_top if what not in drawn]
        elif polygon.holes() == 1:
            loops.append(polygon)
        else:
            crowded.append(polygon)
    if loops:
        # innermost first, so the words for a failure do not hang on the drawing order
        return sorted(loops, key=lambda polygon: polygon.bbox().area()), None
    if crowded:
        return None, f"has more than one hole: its loop of {material} around the instance must have exactly one"
    if shared or drawn:
        return None, (f"is open: every closed loop of {material} around the instance also holds other devices "
                      f"({', '.join(sorted(shared) + drawn)})")

    # The part inside the box is gone from the ring above, so a loop that runs
    # through the instance shows only in the selection before the cut.
    for polygon in selected.not_inside(db.Region(box)).each():
        if any(_overlaps(hole, box) for hole in _holes(polygon)):
            return None, f"does not hold the whole instance: a loop of {material} runs through the instance's box"

    if ring.interacting(db.Region(box.enlarged(near, near))).is_empty():
        return None, f"is not found: no {material} surrounds the instance or lies within {NEAR_UM} µm of its box"
    return None, f"is open: no closed loop of {material} encloses the instance"


# tie

def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


class _Label(NamedTuple):
    name: str
    cell: str
    metal: str
    x: float
    y: float
    net: object

    def __str__(self):
        return f"({self.x:.2f}, {self.y:.2f}) µm on {self.metal}"


def _labels(layout, top, extractor, regions, net):
    """The top cell's own labels of every net, and the labels of the net in the whole hierarchy.

    Both lists run from the lowest metal up and, on one metal, by position.
    """
    own = []
    named = []
    for metal in LABELLED:
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        found = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp.to_p()
                found.append(_Label(shape.text.string, shapes.cell().name, metal, point.x * layout.dbu,
                                    point.y * layout.dbu, extractor.probe_net(regions[metal], point)))
            shapes.next()
        found.sort(key=lambda label: (label.y, label.x, label.name, label.cell))
        for label in found:
            if label.cell == top.name:
                if not label.name.strip() or label.name != label.name.strip():
                    raise RingError(f"{top.name} holds a label {label.name!r} at {label}, which names no net")
                own.append(label)
            if label.name == net:
                named.append(label)
    return own, named


def _tie(layout, top, loops, net, material):
    """The loops tied to the net, or none and the words for why.

    A loop is tied when its net reaches every label of the net in the cell, and one of
    them must be drawn in the top cell itself. A label of the net on metal that the loop
    does not reach splits the net, even where another label of the net sits on the ring
    itself. A label of another net in the top cell on metal that any loop reaches is a short.
    """
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    ring = db.Region()
    for loop in loops:
        ring.insert(loop)
    extractor.register(ring, "ring")
    regions = {}
    for name in CONDUCTORS:
        regions[name] = _region(layout, top, name)
        extractor.register(regions[name], name)

    # connectivity
    extractor.connect(ring)
    for name in CONDUCTORS:
        extractor.connect(regions[name])
    extractor.connect(ring, regions["Cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    # labels
    own, labels = _labels(layout, top, extractor, regions, net)
    if not labels:
        return [], f"is not tied: {top.name} holds no label {net} on {', '.join(LABELLED[:-1])} or {LABELLED[-1]}"
    if all(label.net is None for label in labels):
        return [], f"is not tied: no label {net} sits on a shape of its metal"
    # A label inside a placed cell names that cell's own port, which the top cell may wire
    # to any net, so only a label of the top cell itself is the net's pin.
    pins = [label for label in own if label.name == net]
    if not pins or all(label.net is None for label in pins):
        cells = _listed(sorted({label.cell for label in labels if label.cell != top.name}))
        if not pins:
            return [], (f"is not tied: {top.name} holds no label {net} of its own, only labels {net} inside "
                        f"{cells}, which name ports of their cells")
        return [], (f"is not tied: no label {net} of {top.name} itself sits on a shape of its metal, "
                    f"only the labels {net} inside {cells}")

    # what each loop reaches, with each net's ring shapes taken once
    shapes = {}

    def reached(candidates, loop):
        shape = db.Region(loop)
        found = []
        for label in candidates:
            if label.net is None:
                continue
            if label.net.cluster_id not in shapes:
                shapes[label.net.cluster_id] = extractor.shapes_of_net(label.net, ring, True)
            if not (shapes[label.net.cluster_id] & shape).is_empty():
                found.append(label)
        return found

    for loop in loops:
        others = {}
        for label in reached(own, loop):
            if label.name != net:
                others.setdefault(label.name, label)
        if others:
            names = sorted(others)
            where = _listed(f"the label {name} at {others[name]}" for name in names)
            ties = reached(pins, loop)
            also = f", as well as the label {net} at {ties[0]}" if ties else ""
            return [], (f"shorts {net} to {_listed(names)}: its closed loop of {material} "
                        f"reaches {where}{also}")

    tied = []
    split = None
    for loop in loops:
        found = reached(labels, loop)
        if not found:
            continue
        missed = [label for label in labels if label not in found]
        if not missed:
            tied.append(loop)
        elif split is None:
            split = found[0], missed[0]
    if tied:
        return tied, None
    if split:
        on, off = split
        where = f", which sits on no {off.metal} shape" if off.net is None else ", on metal the ring does not reach"
        return [], (f"is not tied: {net} is split: its closed loop of {material} reaches the label {net} at {on} "
                    f"but not the one at {off}{where}")
    return [], f"is not tied: its closed loop of {material} reaches no label {net} through Cont and metal"


# contacts

def _far(loop, contacts, reach):
    """The stretches of a loop farther than reach (nm) from every Cont on it, lowest first."""
    body = db.Region(loop)
    grown = contacts & body
    for _ in range(reach // REACH_STEP):
        grown = grown.sized(REACH_STEP) & body
    if reach % REACH_STEP:
        grown = grown.sized(reach % REACH_STEP) & body
    far = (body - grown).merged(True, 0)
    return sorted((polygon.bbox() for polygon in far.each()), key=lambda box: (box.bottom, box.left))


def judge(ring, gds_dir):
    """Whether the ring is closed around its instance alone, tied to its net and contacted along its length.

    A broken ring gives a failing verdict. Input that cannot be judged raises RingError.
    """
    path = Path(gds_dir) / f"{ring.cell}.gds"
    layout = _read(path, ring)
    top = layout.cell(ring.cell)
    if top is None:
        raise RingError(f"{ring}: {path} holds no cell {ring.cell}")
    instance = _instance(top, ring, path)
    box = instance.bbox()
    material = KINDS[ring.kind]

    selected = _diffusion(layout, top, ring.kind, instance)
    near = round(NEAR_UM / layout.dbu)
    loops, failure = _closure(selected, box, near, material, _Devices(layout, top, instance))
    if failure:
        return Verdict(ring, False, f"{ring} {failure}")

    tied, failure = _tie(layout, top, loops, ring.net, material)
    if failure:
        return Verdict(ring, False, f"{ring} {failure}")

    # Any one tied loop with contacts along its whole length is the ring.
    rule = TIE_RULES[ring.kind]
    reach = kit.RULES[rule]
    contacts = _region(layout, top, "Cont")
    stretches = None
    for loop in tied:
        far = _far(loop, contacts, reach)
        if not far:
            return Verdict(ring, True, f"{ring}: closed, one hole holds the instance, tied to {ring.net}")
        stretches = stretches or far
    first = stretches[0].to_dtype(layout.dbu)
    where = f"({first.left:.2f}, {first.bottom:.2f}) and ({first.right:.2f}, {first.top:.2f}) µm"
    limit = f"more than {reach / 1000:.2f} µm from every Cont on the loop"
    if len(stretches) == 1:
        far = f"a stretch of its {material} lies {limit}, between {where}"
    else:
        far = f"{len(stretches)} stretches of its {material} lie {limit}, the first between {where}"
    return Verdict(ring, False, f"{ring} breaks {rule}: {far}")
