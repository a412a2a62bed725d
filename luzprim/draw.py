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


def via1(cell, x, y):
    """A Via1 centred on (x, y) with its Metal1 and Metal2 landing pads."""
    half = kit.RULES["V1.a"] // 2
    pad = half + kit.RULES["V1.c1"]
    box(cell, "Via1", x - half, y - half, x + half, y + half)
    box(cell, "Metal1", x - pad, y - pad, x + pad, y + pad)
    box(cell, "Metal2", x - pad, y - pad, x + pad, y + pad)


def via2(cell, x, y):
    half = kit.RULES["Vn.a"] // 2
    pad = half + kit.RULES["Vn.c1"]
    box(cell, "Via2", x - half, y - half, x + half, y + half)
    box(cell, "Metal2", x - pad, y - pad, x + pad, y + pad)
    box(cell, "Metal3", x - pad, y - pad, x + pad, y + pad)


def label(cell, layer_name, text, x, y):
    layout = cell.layout()
    cell.shapes(kit.layer(layout, f"{layer_name}.text")).insert(db.Text(text, db.Trans(db.Point(x, y))))
