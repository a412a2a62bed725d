"""Boxes, contact rows, via stacks and labels on the kit grid."""

import klayout.db as db

from . import kit

GRID = 5


def on_grid(value):
    return int(round(value / GRID)) * GRID


def box(cell, layer_name, x0, y0, x1, y1):
    layout = cell.layout()
    shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(kit.layer(layout, layer_name)).insert(shape)
    return shape


def cut_row(cell, layer_name, x0, y0, x1, y1, size, space):
    """Cuts of one size spread evenly inside a box, centred."""
    pitch = size + space
    across = max(1, (x1 - x0 - size) // pitch + 1)
    along = max(1, (y1 - y0 - size) // pitch + 1)
    start_x = on_grid((x0 + x1 - (across - 1) * pitch - size) / 2)
    start_y = on_grid((y0 + y1 - (along - 1) * pitch - size) / 2)
    for i in range(across):
        for j in range(along):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, layer_name, x, y, x + size, y + size)


def contacts(cell, x0, y0, x1, y1):
    cut_row(cell, "Cont", x0, y0, x1, y1, kit.RULES["Cnt.a"], kit.RULES["Cnt.b"] + 20)


# cut layer, lower metal, upper metal, cut size rule, end enclosure rule
VIAS = {
    "Via1": ("Metal1", "Metal2", "V1.a", "V1.c1"),
    "Via2": ("Metal2", "Metal3", "Vn.a", "Vn.c1"),
    "Via3": ("Metal3", "Metal4", "Vn.a", "Vn.c1"),
    "Via4": ("Metal4", "Metal5", "Vn.a", "Vn.c1"),
    "TopVia1": ("Metal5", "TopMetal1", "TV1.a", "TV1.c"),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# square landing pads of a stack, large enough for the least metal area (M2.d to M5.d, 0.144 um^2)
STACK_PAD = 400
TOP_PAD = kit.RULES["TM1.a"]


def via_pad(cut):
    """Half the side of the square landing pad of a cut."""
    _lower, _upper, size, enclosure = VIAS[cut]
    return kit.RULES[size] // 2 + kit.RULES[enclosure]


def via(cell, cut, x, y):
    """One cut centred on (x, y) with square landing pads on the metals below and above."""
    lower, upper, size, _enclosure = VIAS[cut]
    half = kit.RULES[size] // 2
    pad = via_pad(cut)
    box(cell, cut, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def label(cell, layer_name, text, x, y):
    layout = cell.layout()
    cell.shapes(kit.layer(layout, f"{layer_name}.text")).insert(db.Text(text, db.Trans(db.Point(x, y))))


def stack_pads(lower, upper, x, y):
    """The metal pads of a via stack from one metal up to another, as (metal, box)."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"stack: {lower} is not below {upper}")
    pads = []
    for level in range(first, last + 1):
        metal = METALS[level]
        half = (TOP_PAD if metal == "TopMetal1" else STACK_PAD) // 2
        if metal == "Metal5" and upper == "TopMetal1":
            half = max(half, kit.RULES["TV1.a"] // 2 + kit.RULES["TV1.c"])
        pads.append((metal, db.Box(x - half, y - half, x + half, y + half)))
    return pads


def stack(cell, lower, upper, x, y):
    """Vias from one metal up to another, centred on (x, y), with a pad on every metal between."""
    pads = stack_pads(lower, upper, x, y)
    cuts = {METALS.index(upper_metal): cut for cut, (_lower, upper_metal, _size, _enclosure) in VIAS.items()}
    for level in range(METALS.index(lower) + 1, METALS.index(upper) + 1):
        cut = cuts[level]
        half = kit.RULES[VIAS[cut][2]] // 2
        box(cell, cut, x - half, y - half, x + half, y + half)
    for metal, pad in pads:
        box(cell, metal, pad.left, pad.bottom, pad.right, pad.top)
