"""Placed cells and the wires between them in a block's top cell."""

import klayout.db as db

from . import draw, kit
from .cell import Port

WIRE = 500
# Mn.e: wires wider than 0.39 um need 0.24 um beside a long parallel run
SPACE = {"Metal1": kit.RULES["M1.b"], "TopMetal1": kit.RULES["TM1.b"]}
WIDE_SPACE = 240
# cut size, space and metal enclosure of each via in an array; Vn.b1 sets the space of any array
# larger than 3 by 3, and the enclosure is the end enclosure on every side
ARRAY_CUTS = {
    "Via1": (kit.RULES["V1.a"], 290, kit.RULES["V1.c1"]),
    "Via2": (kit.RULES["Vn.a"], 290, kit.RULES["Vn.c1"]),
    "Via3": (kit.RULES["Vn.a"], 290, kit.RULES["Vn.c1"]),
    "Via4": (kit.RULES["Vn.a"], 290, kit.RULES["Vn.c1"]),
    "TopVia1": (kit.RULES["TV1.a"], kit.RULES["TV1.b"], kit.RULES["TV1.d"]),
}


def _point(point):
    if isinstance(point, db.Point):
        return point.x, point.y
    return tuple(point)


class Floorplan:
    """A top cell of placed cells, with every wire drawn on a net so that two nets never meet."""

    def __init__(self, name):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell(name)
        self.copies = {}
        self.placed = {}
        self.wires = {}             # layer -> [(net, box)]

    # placement

    def place(self, name, cell, rotation, left, bottom):
        """Place a cell turned by rotation quarter turns, its box's lower left corner at (left, bottom)."""
        if name in self.placed:
            raise ValueError(f"{name}: placed twice")
        if cell.name not in self.copies:
            inner = self.layout.create_cell(cell.name)
            inner.copy_tree(cell.top)
            self.copies[cell.name] = inner
        inner = self.copies[cell.name]
        turned = inner.bbox().transformed(db.Trans(rotation, False, 0, 0))
        trans = db.Trans(rotation, False, left - turned.left, bottom - turned.bottom)
        self.top.insert(db.CellInstArray(inner.cell_index(), trans))
        self.placed[name] = (cell, trans)
        return inner.bbox().transformed(trans)

    def port(self, name, port, end="left"):
        """A port's box in the top cell.

        Ports are labelled on the left group of Metal3 bars. The right group holds the
        same bars in the same order, moved across so that its last bar meets the cell's edge.
        """
        cell, trans = self.placed[name]
        found = [entry for entry in cell.ports if entry.name == port]
        if not found:
            raise ValueError(f"{name}: {cell.name} has no port {port}")
        box = found[0].box
        if end == "right":
            metal3 = db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, "Metal3")))
            left_bars = [shape.bbox().right for shape in metal3.each() if shape.bbox().right < 0]
            if found[0].layer != "Metal3" or not left_bars:
                raise ValueError(f"{name}: {cell.name} has no right bar for {port}")
            box = box.moved(db.Vector(cell.top.bbox().right - max(left_bars), 0))
        elif end != "left":
            raise ValueError(f"end: {end!r} is neither 'left' nor 'right'")
        return box.transformed(trans)

    def tracks(self, name, port):
        """The Metal2 tracks of a placed cell that run from a port's left bar to its right bar, in the top cell."""
        cell, trans = self.placed[name]
        left, right = self.port(name, port), self.port(name, port, "right")
        metal2 = db.Region(cell.top.begin_shapes_rec(kit.layer(cell.layout, "Metal2"))).merged()
        found = [shape.bbox().transformed(trans) for shape in metal2.each()]
        found = [box for box in found if box.touches(left) and box.touches(right)]
        if not found:
            raise ValueError(f"{name}: {cell.name} has no Metal2 track from bar to bar on {port}")
        return sorted(found, key=lambda box: (box.left, box.bottom))

    # wires

    def add(self, net, layer, box):
        self.wires.setdefault(layer, []).append((net, box))
        draw.box(self.top, layer, box.left, box.bottom, box.right, box.top)

    def wire(self, net, layer, start, end, width=WIRE):
        """A straight wire between two points, its ends grown by half its width."""
        (x0, y0), (x1, y1) = _point(start), _point(end)
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{net}: the wire from {start} to {end} on {layer} is not straight")
        half = width // 2
        self.add(net, layer, db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def path(self, net, layer, points, width=WIRE):
        for start, end in zip(points, points[1:]):
            self.wire(net, layer, start, end, width)

    def via(self, net, lower, upper, point):
        x, y = _point(point)
        draw.stack(self.top, lower, upper, x, y)
        for metal, box in draw.stack_pads(lower, upper, x, y):
            self.wires.setdefault(metal, []).append((net, box))

    def via_array(self, net, lower, upper, box):
        """Every metal from lower to upper over one box, joined by as many cuts of each via as fit in it."""
        first, last = draw.METALS.index(lower), draw.METALS.index(upper)
        if first >= last:
            raise ValueError(f"{net}: {lower} is not below {upper}")
        for level in range(first, last + 1):
            self.add(net, draw.METALS[level], box)
        for cut, (below, _above, _size, _enclosure) in draw.VIAS.items():
            if first <= draw.METALS.index(below) < last:
                size, space, enclosure = ARRAY_CUTS[cut]
                inner = box.enlarged(-enclosure, -enclosure)
                if inner.width() < size or inner.height() < size:
                    raise ValueError(f"{net}: {box} on {below} holds no {cut} cut")
                draw.cut_row(self.top, cut, inner.left, inner.bottom, inner.right, inner.top, size, space)

    def label(self, net, layer, box):
        centre = box.center()
        draw.label(self.top, layer, net, centre.x, centre.y)
        return Port(net, layer, box)

    # check

    def finish(self, name, ports, order):
        """The layout, its top cell and the ports in the block's port order, once no two nets' wires meet."""
        clashes = self.clashes()
        if clashes:
            raise ValueError(f"{name}: wires of two nets meet on {'; '.join(clashes)}")
        return self.layout, self.top, sorted(ports, key=lambda entry: order.index(entry.name))

    def clashes(self):
        """Pairs of nets whose wires on one layer touch or come closer than the layer's space."""
        found = []
        for layer, entries in self.wires.items():
            space = SPACE.get(layer, WIDE_SPACE)
            by_net = {}
            for net, box in entries:
                by_net.setdefault(net, db.Region()).insert(box)
            nets = sorted(by_net)
            for index, first in enumerate(nets):
                grown = by_net[first].sized(space)
                for second in nets[index + 1:]:
                    if not (grown & by_net[second]).is_empty():
                        found.append(f"{layer}: {first} and {second}")
        return found
