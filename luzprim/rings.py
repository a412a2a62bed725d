"""Closure and tie of the guard rings around protected cells in a drawn GDS."""

import tomllib
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from . import gds, kit

KEYS = ("cell", "protects", "kind", "net")
# a block's parameter set names no cell, because every ring is in the block's top cell
BLOCK_KEYS = ("protects", "kind", "net")
KINDS = {
    "nwell": "n+ Activ in NWell",
    "psub": "p+ Activ on the substrate",
}

# Shapes of the ring's kind this close to the instance's box are a ring that is
# there but broken, so they make it open rather than not found.
NEAR_UM = 10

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


def _entry(path, number, entry, block=None):
    cell = block if block is not None else _shown(entry, "cell")
    named = (f"{path}: entry {number}, ring {cell} ({_shown(entry, 'kind')} "
             f"around {_shown(entry, 'protects')}, net {_shown(entry, 'net')})")
    keys = KEYS if block is None else BLOCK_KEYS
    if block is not None and "cell" in entry:
        raise RingError(f"{named}: cell key in a block's parameter set, whose rings are all in cell {block}")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise RingError(f"{named}: unknown key {', '.join(unknown)}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise RingError(f"{named}: missing key {', '.join(missing)}")
    if block is not None:
        entry = dict(entry, cell=block)
    for key in keys:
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


def _check_block(block):
    if not isinstance(block, str) or not block.strip() or block != block.strip():
        raise RingError(f"block {block!r} must be a cell name")
    if "/" in block or "\\" in block:
        raise RingError(f"block {block!r} must be a cell name, not a path")


def read_list(path, block=None):
    """The rings of a list file, each entry checked.

    With block, the file is that block's parameter set. Its other tables are left alone,
    and its [[ring]] entries name no cell, because each ring is judged in cell block.
    """
    if block is not None:
        _check_block(block)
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
    if stray and block is None:
        raise RingError(f"{path}: unknown key {', '.join(stray)}; the list holds only [[ring]] entries "
                        "(a block's parameter set is read with its block named)")
    entries = document.get("ring", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RingError(f"{path}: ring must be an array of tables, written [[ring]]")
    if not entries:
        raise RingError(f"{path}: no rings")

    rings = []
    for number, entry in enumerate(entries, start=1):
        ring = _entry(path, number, entry, block)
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


class _Neighbours:
    """Who else has Activ inside a hole of a loop around the protected instance.

    Activ of the top cell that wraps the instance's box is left out, because that is
    another ring around the same instance, open or closed.
    """

    def __init__(self, layout, top, instance):
        # owners() is asked only about loops of Activ, which cannot exist without the layer
        self.index = layout.find_layer(*kit.LAYERS["Activ"])
        self.top = top
        self.instance = instance
        self.top_activ = None

    def _top_shapes(self):
        if self.top_activ is None:
            region = db.Region(self.top.shapes(self.index))
            region.min_coherence = True
            box = self.instance.bbox()
            self.top_activ = db.Region([polygon for polygon in region.merged().each()
                                  if not box.inside(polygon.bbox())])
        return self.top_activ

    def owners(self, points):
        """The cells of other instances with Activ in the hole, and whether the top cell has Activ there."""
        hole = db.Region(db.Polygon(points))
        area = hole.bbox()
        names = set()
        for other in self.top.each_overlapping_inst(area):
            if other.cell_index == self.instance.cell_index or other.cell.name in names:
                continue
            activ = db.Region(other.cell.begin_shapes_rec(self.index))
            placed = db.Region()
            for trans in other.cell_inst.each_cplx_trans():
                placed += activ.transformed(trans)
            if not (placed & hole).is_empty():
                names.add(other.cell.name)
        return names, not (self._top_shapes() & hole).is_empty()


# closure

def _covers(points, box):
    return (db.Region(box) - db.Region(db.Polygon(list(points)))).is_empty()


def _overlaps(points, box):
    return not (db.Region(box) & db.Region(db.Polygon(list(points)))).is_empty()


def _holes(polygon):
    return [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]


def _closure(selected, box, near, material, neighbours):
    """The instance's own closed loops, or the words for why there are none."""
    ring = (selected - db.Region(box)).merged(True, 0)
    loops = []
    crowded = []
    shared = set()
    shared_top = False
    for polygon in ring.each():
        holding = [hole for hole in _holes(polygon) if _covers(hole, box)]
        if not holding:
            continue
        cells, in_top = neighbours.owners(holding[0])
        if cells or in_top:
            shared |= cells
            shared_top |= in_top
        elif polygon.holes() == 1:
            loops.append(polygon)
        else:
            crowded.append(polygon)
    if loops:
        return loops, None
    if crowded:
        return None, f"has more than one hole: its loop of {material} around the instance must have exactly one"
    if shared or shared_top:
        named = sorted(shared) + ([f"Activ drawn in {neighbours.top.name}"] if shared_top else [])
        return None, (f"is open: every closed loop of {material} around the instance also holds other devices "
                      f"({', '.join(named)})")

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
    loops, failure = _closure(selected, box, near, material, _Neighbours(layout, top, instance))
    if failure:
        return Verdict(ring, False, f"{ring} {failure}")

    failure = _tie(layout, top, loops, ring.net, material)
    if failure:
        return Verdict(ring, False, f"{ring} is not tied: {failure}")
    return Verdict(ring, True, f"{ring}: closed, one hole holds the instance, tied to {ring.net}")
