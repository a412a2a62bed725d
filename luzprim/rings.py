"""Closure and tie of the guard rings around protected cells in a drawn GDS."""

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

# Shapes of the ring's kind this close to the instance's box are a ring that is
# there but broken, so they make it open rather than not found.
NEAR_UM = 10

# Tie path from the ring's contacts up to Metal3, lowest first
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")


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


def _region(layout, top, name, skipped=None):
    index = layout.find_layer(*kit.LAYERS[name])
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if skipped is not None:
        shapes.unselect_cells([skipped])
    region = db.Region(shapes)
    # Corners that only touch do not join diffusion, so they must not close a loop.
    region.min_coherence = True
    return region


def _selection(layout, top, kind, instance):
    """Activ of the ring's own implant, without the protected instance's Activ."""
    activ = _region(layout, top, "Activ", instance.cell_index)
    implant = _region(layout, top, "pSD")
    well = _region(layout, top, "NWell")
    if kind == "psub":
        selected = (activ & implant) - well
    else:
        selected = (activ - implant) & well
    return selected.merged(True, 0)


# closure

def _covers(points, box):
    return (db.Region(box) - db.Region(db.Polygon(list(points)))).is_empty()


def _overlaps(points, box):
    return not (db.Region(box) & db.Region(db.Polygon(list(points)))).is_empty()


def _holes(polygon):
    return [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]


def _closure(selected, box, near, material):
    """The closed loops around the box, or the words for why there are none."""
    ring = (selected - db.Region(box)).merged(True, 0)
    loops = []
    crowded = []
    for polygon in ring.each():
        holding = [hole for hole in _holes(polygon) if _covers(hole, box)]
        if holding and polygon.holes() == 1:
            loops.append(polygon)
        elif holding:
            crowded.append(polygon)
    if loops:
        return loops, None
    if crowded:
        return None, f"has more than one hole: its loop of {material} around the instance must have exactly one"

    # The part inside the box is gone from the ring above, so a loop that runs
    # through the instance shows only in the selection before the cut.
    for polygon in selected.not_inside(db.Region(box)).each():
        if any(_overlaps(hole, box) for hole in _holes(polygon)):
            return None, f"does not hold the whole instance: a loop of {material} runs through the instance's box"

    if ring.interacting(db.Region(box.enlarged(near, near))).is_empty():
        return None, f"is not found: no {material} surrounds the instance or lies within {NEAR_UM} µm of its box"
    return None, f"is open: no closed loop of {material} encloses the instance"


# tie

def _tie(layout, top, loops, net, material):
    """None when a label of the net reaches the loops, or the words for why not."""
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

    labels = on_metal = 0
    for metal in LABELLED:
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            if text.string != net:
                continue
            labels += 1
            hit = extractor.probe_net(regions[metal], text.trans.disp.to_p())
            if hit is None:
                continue
            on_metal += 1
            if not extractor.shapes_of_net(hit, ring, True).is_empty():
                return None
    if not labels:
        return f"{top.name} holds no label {net} on {', '.join(LABELLED[:-1])} or {LABELLED[-1]}"
    if not on_metal:
        return f"no label {net} sits on a shape of its metal"
    return f"its closed loop of {material} reaches no label {net} through Cont and metal"


def judge(ring, gds_dir):
    """Whether the ring is closed around its instance and tied to its net.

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

    selected = _selection(layout, top, ring.kind, instance)
    near = round(NEAR_UM / layout.dbu)
    loops, failure = _closure(selected, box, near, material)
    if failure:
        return Verdict(ring, False, f"{ring} {failure}")

    failure = _tie(layout, top, loops, ring.net, material)
    if failure:
        return Verdict(ring, False, f"{ring} is not tied: {failure}")
    return Verdict(ring, True, f"{ring}: closed, one hole holds the instance, tied to {ring.net}")
