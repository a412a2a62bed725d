"""Common-centroid measurement of the gates in a drawn GDS."""

import math
from typing import NamedTuple

import klayout.db as db

from . import gds, kit

# Gate path from poly up to Metal3, lowest first
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")


class CentroidError(ValueError):
    pass


class GateCentroid(NamedTuple):
    x: float        # nm
    y: float        # nm
    gates: int
    area: float     # nm^2


class Balance(NamedTuple):
    offset: float   # nm
    dx: float       # nm, second net minus first
    dy: float
    within: bool


def _read(gds_path):
    try:
        return gds.read(gds_path)
    except gds.GdsError as error:
        raise CentroidError(str(error)) from error


def _top(layout, cell_name, path):
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CentroidError(f"{path}: no cell named {cell_name!r}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CentroidError(f"{path}: expected one top cell, found {len(tops)} ({names}); name the cell")
    return tops[0]


def _contour_moments(points):
    """Twice the signed area and six times its first moments, exact in integers."""
    twice_area = moment_x = moment_y = 0
    count = len(points)
    for index in range(count):
        first, second = points[index], points[(index + 1) % count]
        cross = first.x * second.y - second.x * first.y
        twice_area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    if twice_area < 0:
        return -twice_area, -moment_x, -moment_y
    return twice_area, moment_x, moment_y


def _centroid(gates, dbu):
    twice_area = moment_x = moment_y = 0
    count = 0
    for polygon in gates.each_merged():
        count += 1
        hull = _contour_moments(list(polygon.each_point_hull()))
        twice_area += hull[0]
        moment_x += hull[1]
        moment_y += hull[2]
        for hole in range(polygon.holes()):
            cut = _contour_moments(list(polygon.each_point_hole(hole)))
            twice_area -= cut[0]
            moment_x -= cut[1]
            moment_y -= cut[2]
    nm = dbu * 1000
    x = moment_x / (3 * twice_area) * nm
    y = moment_y / (3 * twice_area) * nm
    return GateCentroid(x, y, count, twice_area / 2 * nm * nm)


def _extract(layout, top):
    """Connectivity of the gate path and the diffusion, with the labels of the top cell."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name in CONDUCTORS + ("Activ",):
        regions[name] = _region(layout, top, name)
        extractor.register(regions[name], name)
    texts = _texts(layout, top, LABELLED)

    # Source and drain diffusion joins the trace, so a short through a contact on
    # diffusion shows up as two labels on one net.
    regions["gate"] = regions["GatPoly"] & regions["Activ"]
    regions["diffusion"] = regions["Activ"] - regions["GatPoly"]
    extractor.register(regions["diffusion"], "diffusion")

    # connectivity
    for name in CONDUCTORS:
        extractor.connect(regions[name])
    extractor.connect(regions["diffusion"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions["diffusion"], regions["Cont"])
    extractor.extract_netlist()
    return extractor, regions, texts


def _region(layout, top, name):
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def _texts(layout, top, metals):
    texts = {}
    for name in metals:
        index = layout.find_layer(*kit.LAYERS[f"{name}.text"])
        texts[name] = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
    return texts


def _labelled_nets(gds_path, extractor, regions, texts, top, nets):
    """The net under the labels of each name, refusing a missing label, an open and a short."""
    found = {}
    for net_name in nets:
        hits = []
        for metal in texts:
            for text in texts[metal].each():
                if text.string != net_name:
                    continue
                point = text.trans.disp.to_p()
                net = extractor.probe_net(regions[metal], point)
                if net is None:
                    raise CentroidError(f"{gds_path}: label {net_name!r} at {point} is on no {metal} shape")
                hits.append(net)
        if not hits:
            raise CentroidError(f"{gds_path}: no label {net_name!r} on {', '.join(texts)} in {top.name}")
        clusters = {net.cluster_id for net in hits}
        if len(clusters) > 1:
            raise CentroidError(f"{gds_path}: labels {net_name!r} sit on {len(clusters)} separate nets (open)")
        for other, net in found.items():
            if net.cluster_id == hits[0].cluster_id:
                raise CentroidError(f"{gds_path}: {other!r} and {net_name!r} are one net (short)")
        found[net_name] = hits[0]
    return found


def _check_names(nets):
    if isinstance(nets, str) or not nets or len(set(nets)) != len(nets):
        raise CentroidError(f"nets {nets!r} must be distinct names, at least one")


def _traced(gds_path, cell_name, nets, extract):
    """The layout, its connectivity and regions, and the net under each name's labels."""
    layout = _read(gds_path)
    top = _top(layout, cell_name, gds_path)
    _check_names(nets)
    extractor, regions, texts = extract(layout, top)
    return layout, extractor, regions, _labelled_nets(gds_path, extractor, regions, texts, top, nets)


def gate_centroids(gds_path, cell_name=None, nets=("ga", "gb")):
    """Area-weighted centroid of the gates on each named net, traced from its label."""
    layout, extractor, regions, found = _traced(gds_path, cell_name, nets, _extract)

    # gates of each net
    result = {}
    for net_name, net in found.items():
        poly = extractor.shapes_of_net(net, regions["GatPoly"], True)
        gates = poly & regions["gate"]
        if gates.is_empty():
            raise CentroidError(f"{gds_path}: net {net_name!r} reaches no gate (GatPoly over Activ)")
        result[net_name] = _centroid(gates, layout.dbu)
    return result


def chain_centroids(gds_path, cell_name=None, nets=("dr", "do"), hops=2):
    """Centroids of the gates reached from each named net through source and drain, one per hop.

    The first hop is every gate with its source or drain on the labelled net, and each
    further hop every gate not yet reached on the far side of the gates before it. From
    the drain of a cascoded mirror the first hop gives the cascode units and the second
    the mirror units below them.
    """
    if isinstance(hops, bool) or not isinstance(hops, int) or hops < 1:
        raise CentroidError(f"hops {hops!r} must be a whole number of at least 1")
    layout, extractor, regions, found = _traced(gds_path, cell_name, nets, _extract)

    # the diffusion nets on both sides of every gate
    sides = []
    for gate in regions["gate"].each_merged():
        box = gate.bbox()
        middle = (box.bottom + box.top) // 2
        terminals = set()
        for x in (box.left - 1, box.right + 1):
            net = extractor.probe_net(regions["diffusion"], db.Point(x, middle))
            if net is not None:
                terminals.add(net.cluster_id)
        sides.append((gate, terminals))

    result = {}
    for net_name, net in found.items():
        reached = set()
        frontier = {net.cluster_id}
        chain = []
        for hop in range(hops):
            gates = db.Region()
            beyond = set()
            for index, (gate, terminals) in enumerate(sides):
                if index in reached or not terminals & frontier:
                    continue
                reached.add(index)
                gates.insert(gate)
                beyond |= terminals - frontier
            if gates.is_empty():
                raise CentroidError(f"{gds_path}: hop {hop + 1} from {net_name!r} reaches no gate")
            chain.append(_centroid(gates, layout.dbu))
            frontier = beyond
        result[net_name] = chain
    return result


def _point(name, value):
    try:
        x, y = float(value[0]), float(value[1])
    except (TypeError, ValueError, IndexError) as error:
        raise CentroidError(f"centroid of {name!r} is not an (x, y) pair: {value!r}") from error
    if not (math.isfinite(x) and math.isfinite(y)):
        raise CentroidError(f"centroid of {name!r} is not finite: {value!r}")
    return x, y


def balance(centroids, tolerance_nm=5):
    """Offset between the centroids of two nets, and whether it is within the tolerance."""
    if len(centroids) != 2:
        raise CentroidError(f"balance needs exactly two nets, got {len(centroids)} ({', '.join(centroids)})")
    try:
        tolerance = float(tolerance_nm)
    except (TypeError, ValueError) as error:
        raise CentroidError(f"tolerance {tolerance_nm!r} is not a number") from error
    if not math.isfinite(tolerance) or tolerance < 0:
        raise CentroidError(f"tolerance {tolerance_nm!r} nm must be a finite number of at least 0")

    (first_name, first), (second_name, second) = centroids.items()
    first_x, first_y = _point(first_name, first)
    second_x, second_y = _point(second_name, second)
    dx = second_x - first_x
    dy = second_y - first_y
    offset = math.hypot(dx, dy)
    # A femtometre of slack absorbs the rounding of the centroid division.
    return Balance(offset, dx, dy, offset <= tolerance + 1e-6)


def _extract_resistors(layout, top):
    """Connectivity from the labels down to the poly resistors, through their bodies."""
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name in ("GatPoly", "PolyRes") + CONDUCTORS[1:]:
        regions[name] = _region(layout, top, name)

    # A body's PolyRes only touches the GatPoly of its heads, so both go into one region.
    regions["poly"] = (regions["GatPoly"] + regions["PolyRes"]).merged()
    path = ("poly",) + CONDUCTORS[1:]
    for name in path:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in zip(path, path[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    return extractor, regions, _texts(layout, top, LABELLED)


def body_centroids(gds_path, cell_name=None, nets=("a1", "b1")):
    """Area-weighted centroid of the resistor bodies on each named net, traced from its label.

    The trace runs through the bodies, so one end of a resistor reaches every unit of its
    series chain or parallel group. The gates field counts the bodies.
    """
    layout, extractor, regions, found = _traced(gds_path, cell_name, nets, _extract_resistors)

    result = {}
    for net_name, net in found.items():
        poly = extractor.shapes_of_net(net, regions["poly"], True)
        bodies = poly & regions["PolyRes"]
        if bodies.is_empty():
            raise CentroidError(f"{gds_path}: net {net_name!r} reaches no resistor body (PolyRes)")
        result[net_name] = _centroid(bodies, layout.dbu)
    return result


# MIM top plate up to TopMetal1 and down again to the bottom plate's Metal5
PLATE_CONDUCTORS = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")
PLATE_LABELLED = ("TopMetal1", "Metal5")


class PlateCentroid(NamedTuple):
    x: float        # nm
    y: float        # nm
    units: int
    area: float     # nm^2
    centres: tuple  # (x, y) of each unit, nm


def _extract_plates(layout, top):
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name in PLATE_CONDUCTORS:
        regions[name] = _region(layout, top, name)
        extractor.register(regions[name], name)
        extractor.connect(regions[name])

    # MIM sits on Metal5 without touching it, so the chain leaves out that pair.
    for lower, upper in zip(PLATE_CONDUCTORS, PLATE_CONDUCTORS[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    return extractor, regions, _texts(layout, top, PLATE_LABELLED)


def plate_centroids(gds_path, cell_name=None, nets=("top", "bot")):
    """Area-weighted centroid of the MIM units whose top plate is on each named net.

    A unit's top plate is its MIM shape, reached from TopMetal1 through Vmim, so the
    dummies of an array tied to its bottom plate fall under that net.
    """
    layout, extractor, regions, found = _traced(gds_path, cell_name, nets, _extract_plates)

    result = {}
    for net_name, net in found.items():
        plates = extractor.shapes_of_net(net, regions["MIM"], True)
        if plates.is_empty():
            raise CentroidError(f"{gds_path}: net {net_name!r} reaches no MIM top plate")
        whole = _centroid(plates, layout.dbu)
        centres = []
        for polygon in plates.each_merged():
            unit = _centroid(db.Region(polygon), layout.dbu)
            centres.append((unit.x, unit.y))
        result[net_name] = PlateCentroid(whole.x, whole.y, whole.gates, whole.area, tuple(sorted(centres)))
    return result
