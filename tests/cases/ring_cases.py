"""Guard-ring layouts for the ring check, drawn from plain boxes."""

import klayout.db as db

from luzprim import kit

# nm
RING = 500
SPACE = 1000
CONT = 160
CONT_PITCH = 340
CONT_SPACE = 180
VIA = 190
PAD = 500
NWELL_ENCLOSURE = 240
PSD_ENCLOSURE = 180
TAP = 400

PROTECTS = {"nwell": "dp_pmos_input", "psub": "dp_nmos_input"}
NETS = {"nwell": "b", "psub": "vss"}

# label stack from the ring's strap up, metals and cuts alternating
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS = STACK[::2]


def entry(cell, protects, kind, net):
    return {"cell": cell, "protects": protects, "kind": kind, "net": net}


def write_list(path, entries):
    lines = []
    for item in entries:
        lines.append("[[ring]]")
        lines.extend(f'{key} = "{value}"' for key, value in item.items())
        lines.append("")
    path.write_text("\n".join(lines))
    return path


# drawing

def _draw(layout, cell, name, shape):
    cell.shapes(layout.layer(*kit.LAYERS[name])).insert(shape)


def _frame(inner, width):
    return db.Region(inner.enlarged(width, width)) - db.Region(inner)


def _bars(inner, width):
    """Four bars around inner that meet only at their corners."""
    outer = inner.enlarged(width, width)
    return [db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
            db.Box(inner.left, inner.top, inner.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top)]


def protected_cell(layout, name, kind, width=4000, height=3000, inset=300, own_well=True):
    """A cell with its own closed tie frame of the ring's kind around a device of the other.

    Without its own well the cell leaves the NWell or the tie's pSD to the top cell,
    and its tie frame can then reach its outline.
    """
    cell = layout.create_cell(name)
    outline = db.Box(0, 0, width, height)
    tie = outline.enlarged(-inset, -inset)
    device = outline.enlarged(-1000, -1000)
    _draw(layout, cell, "Activ", _frame(tie.enlarged(-300, -300), 300))
    _draw(layout, cell, "Activ", device)
    if kind == "nwell":
        if own_well:
            _draw(layout, cell, "NWell", outline)
        _draw(layout, cell, "pSD", device.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    elif own_well:
        edge = 300 + PSD_ENCLOSURE
        _draw(layout, cell, "pSD", db.Region(outline) - db.Region(tie.enlarged(-edge, -edge)))
    return cell


def ring(layout, top, kind, inner, net, *, gap=0, tap=False, bare=False, welled=False, kiss=False,
         contacts=True, left_gap=0, right_gap=0, label="Metal1", missing=None):
    """A 0.5 um Activ ring outside inner, with a contact row and a Metal1 strap all round, labelled on the bottom side.

    The gap, the tap, the bare stretch without the kind's well or implant and the
    stretch of substrate ring under an NWell all sit in the middle of the top side,
    where the contact row stops. With left_gap or right_gap, that column has no contacts
    over that many nm about its middle.
    """
    outer = inner.enlarged(RING, RING)
    middle = inner.center().x
    opening = db.Box(middle, inner.top, middle + max(gap, TAP if bare or welled else 0), outer.top)

    # diffusion
    if kiss:
        activ = db.Region()
        for bar in _bars(inner, RING):
            activ.insert(bar)
    else:
        activ = _frame(inner, RING)
    if gap:
        activ -= db.Region(opening)
    _draw(layout, top, "Activ", activ)
    if tap:
        _draw(layout, top, "Activ", opening)

    # implant and well
    column = db.Region(db.Box(opening.left, opening.bottom - PSD_ENCLOSURE - 1,
                              opening.right, opening.top + PSD_ENCLOSURE + 1))
    if kind == "nwell":
        well = db.Region(outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
        if bare:
            well -= column
        _draw(layout, top, "NWell", well)
        if tap:
            _draw(layout, top, "pSD", opening)
    else:
        implant = (db.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
                   - db.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE)))
        if tap or bare:
            implant -= column
        _draw(layout, top, "pSD", implant)
        if welled:
            _draw(layout, top, "NWell", opening.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))

    # contact row and strap
    if contacts:
        for contact in contact_row(inner, left_gap, right_gap):
            if not (opening.width() and contact.overlaps(opening.enlarged(CONT_SPACE, 0))):
                _draw(layout, top, "Cont", contact)
    _draw(layout, top, "Metal1", _frame(inner, RING))

    # label at the middle of the bottom strap
    if label:
        centre = db.Box(outer.left, outer.bottom, outer.right, inner.bottom).center()
        stack(layout, top, centre, label, net, missing)
    return outer


def stack(layout, top, centre, metal, text, missing=None):
    """A label on metal at centre, lifted from Metal1 through a via stack less the cut named by missing."""
    via = db.Box(centre.x - VIA // 2, centre.y - VIA // 2, centre.x + VIA // 2, centre.y + VIA // 2)
    pad = db.Box(centre.x - PAD // 2, centre.y - PAD // 2, centre.x + PAD // 2, centre.y + PAD // 2)
    for name in STACK[1:STACK.index(metal) + 1]:
        if name != missing:
            _draw(layout, top, name, pad if name in METALS else via)
    _draw(layout, top, f"{metal}.text", db.Text(text, db.Trans(centre.x, centre.y)))


def contact_row(inner, left_gap=0, right_gap=0):
    """Contacts on the middle line of a ring outside inner, the rows full width and the columns between them.

    With left_gap or right_gap, that column stops before a stretch of so many nm about
    its middle and starts again above it.
    """
    edge = (RING - CONT) // 2
    outer = inner.enlarged(RING, RING)
    row = []
    for y in (outer.bottom + edge, inner.top + edge):
        x = outer.left + edge
        while x + CONT <= outer.right - edge:
            row.append(db.Box(x, y, x + CONT, y + CONT))
            x += CONT_PITCH
    for x, gap in ((outer.left + edge, left_gap), (inner.right + edge, right_gap)):
        y = inner.bottom + edge
        while y + CONT <= inner.top - edge:
            row.append(db.Box(x, y, x + CONT, y + CONT))
            y += CONT_PITCH
            if gap and y + CONT > inner.center().y - gap // 2:
                y += CONT - CONT_PITCH + gap
                gap = 0
    return row


def _setup(name, kind, width=4000, height=3000, **cell_options):
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell(name)
    cell = protected_cell(layout, PROTECTS[kind], kind, width, height, **cell_options)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout, top, db.Box(0, 0, width, height)


def _write(layout, folder, top):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    path = folder / f"{top.name}.gds"
    layout.write(str(path), options)
    return path


def _single(folder, name, kind, **options):
    layout, top, box = _setup(name, kind)
    ring(layout, top, kind, box.enlarged(SPACE, SPACE), NETS[kind], **options)
    _write(layout, folder, top)
    return [entry(name, PROTECTS[kind], kind, NETS[kind])]


# cases, each drawn into folder as {cell}.gds and returning its list entries

def closed(folder, kind):
    return _single(folder, f"gr_closed_{kind}", kind)


def lifted(folder, kind, metal, missing=None):
    return _single(folder, f"gr_lifted_{kind}", kind, label=metal, missing=missing)


def gap(folder, kind, width=5):
    return _single(folder, f"gr_gap_{kind}", kind, gap=width)


def tapped_gap(folder, kind):
    return _single(folder, f"gr_tapped_{kind}", kind, gap=TAP, tap=True)


def bare_side(folder, kind):
    return _single(folder, f"gr_bare_{kind}", kind, bare=True)


def under_well(folder):
    return _single(folder, "gr_welled_psub", "psub", welled=True)


def kissing_corners(folder, kind):
    return _single(folder, f"gr_kiss_{kind}", kind, kiss=True)


def no_contacts(folder, kind):
    return _single(folder, f"gr_nocont_{kind}", kind, contacts=False)


def no_label(folder, kind):
    return _single(folder, f"gr_nolabel_{kind}", kind, label=None)


def stray_label(folder, kind):
    """The only label of the net sits where no metal is."""
    entries = _single(folder, f"gr_stray_{kind}", kind, label=None)
    layout = db.Layout()
    path = folder / f"gr_stray_{kind}.gds"
    layout.read(str(path))
    top = layout.cell(f"gr_stray_{kind}")
    _draw(layout, top, "Metal1.text", db.Text(NETS[kind], db.Trans(-20000, -20000)))
    _write(layout, folder, top)
    return entries


def absent(folder, kind):
    layout, top, box = _setup(f"gr_absent_{kind}", kind)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def loop_inside(folder, kind):
    """No ring, only a closed loop of the kind drawn in the top cell inside the instance's box."""
    layout, top, box = _setup(f"gr_inside_{kind}", kind)
    loop = _frame(box.enlarged(-150, -150), 100)
    _draw(layout, top, "Activ", loop)
    if kind == "psub":
        _draw(layout, top, "pSD", loop)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def bar_at(folder, kind, distance):
    """No ring, only a bar of the kind below the instance at distance nm from its box."""
    layout, top, box = _setup(f"gr_bar_{kind}", kind)
    bar = db.Box(box.left, box.bottom - distance - RING, box.right, box.bottom - distance)
    _draw(layout, top, "Activ", bar)
    if kind == "nwell":
        _draw(layout, top, "NWell", bar.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
    else:
        _draw(layout, top, "pSD", bar.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def two_holes(folder, kind):
    """A closed ring with a bar across its inside above the instance."""
    layout, top, box = _setup(f"gr_holes_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    bar = db.Box(inner.left, box.top + 250, inner.right, box.top + 750)
    _draw(layout, top, "Activ", bar)
    if kind == "psub":
        _draw(layout, top, "pSD", bar.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def crossing(folder, kind):
    """A closed ring shifted right, so its left side runs across the instance."""
    layout, top, box = _setup(f"gr_crossing_{kind}", kind)
    inner = db.Box(box.left + 1000, box.bottom - SPACE, box.right + SPACE, box.top + SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def pair(folder, broken):
    """Two n-well rings of unequal size side by side, the one named by broken with a one-grid gap."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell("gr_pair")
    sizes = {"small": (3000, 2000, 0, "b"), "large": (8000, 6000, 12000, "vdd")}
    entries = []
    for size, (width, height, x, net) in sizes.items():
        cell = protected_cell(layout, f"dp_pmos_{size}", "nwell", width, height)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        box = db.Box(x, 0, x + width, height)
        ring(layout, top, "nwell", box.enlarged(SPACE, SPACE), net, gap=5 if size == broken else 0)
        entries.append(entry(top.name, cell.name, "nwell", net))
    _write(layout, folder, top)
    return entries


def nested(folder, broken):
    """An n-well ring inside a substrate ring around one PMOS instance, the one named by broken with a gap."""
    layout, top, box = _setup("gr_nested", "nwell")
    inner = box.enlarged(SPACE, SPACE)
    outer = ring(layout, top, "nwell", inner, "b", gap=5 if broken == "inner" else 0)
    well = outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
    ring(layout, top, "psub", well.enlarged(1500, 1500), "vss", gap=5 if broken == "outer" else 0)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS["nwell"], "nwell", "b"),
            entry(top.name, PROTECTS["nwell"], "psub", "vss")]


def abutting(folder, kind, gap=0):
    """A ring drawn against the instance's box, which its own tie frame reaches."""
    name = f"gr_abutting_{kind}"
    layout, top, box = _setup(name, kind, inset=0, own_well=False)
    ring(layout, top, kind, box, NETS[kind], gap=gap)
    _write(layout, folder, top)
    return [entry(name, PROTECTS[kind], kind, NETS[kind])]


def double(folder, kind, tied, both_labelled=False):
    """Two closed rings of the kind around the instance, only the one named by tied with contacts.

    The label of the net sits on the tied ring's strap, and on the other ring's strap too
    when both_labelled, which splits the net.
    """
    name = f"gr_double_{kind}"
    layout, top, box = _setup(name, kind)
    inner = box.enlarged(SPACE, SPACE)
    for side, around in (("inner", inner), ("outer", inner.enlarged(RING + SPACE, RING + SPACE))):
        label = "Metal1" if both_labelled or side == tied else None
        ring(layout, top, kind, around, NETS[kind], contacts=side == tied, label=label)
    _write(layout, folder, top)
    return [entry(name, PROTECTS[kind], kind, NETS[kind])]


def placed_twice(folder, kind):
    layout, top, box = _setup(f"gr_twice_{kind}", kind)
    ring(layout, top, kind, box.enlarged(SPACE, SPACE), NETS[kind])
    cell = layout.cell(PROTECTS[kind])
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 40000)))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def shared(folder, kind, inner, order, neighbour="instance"):
    """An inner ring around the protected instance, and an outer ring around it and a neighbour.

    inner is "closed", "cut" or "barred" (closed, with a bar across above the instance),
    order names the ring drawn first, and the neighbour is another instance, a box of
    Activ drawn in the top cell, or "both".
    """
    layout, top, box = _setup("gr_shared", kind)
    beside = db.Box(box.right + 4000, box.bottom, box.right + 8000, box.top)
    if neighbour in ("instance", "both"):
        other = protected_cell(layout, "dp_other", kind)
        top.insert(db.CellInstArray(other.cell_index(), db.Trans(beside.left, beside.bottom)))
    if neighbour == "top":
        _draw(layout, top, "Activ", beside.enlarged(-1000, -1000))
    if neighbour == "both":
        _draw(layout, top, "Activ", db.Box(box.right + 2200, box.bottom, box.right + 3200, box.top))
    rings = {
        "inner": (box.enlarged(SPACE, SPACE), 5 if inner == "cut" else 0),
        "outer": ((box + beside).enlarged(2 * SPACE + RING, 2 * SPACE + RING), 0),
    }
    # the net's one label is on the inner ring, because nothing joins the two straps
    for name in (order, "outer" if order == "inner" else "inner"):
        around, gap_width = rings[name]
        ring(layout, top, kind, around, NETS[kind], gap=gap_width, label="Metal1" if name == "inner" else None)
    if inner == "barred":
        around = rings["inner"][0]
        bar = db.Box(around.left, box.top + 250, around.right, box.top + 750)
        _draw(layout, top, "Activ", bar)
        if kind == "psub":
            _draw(layout, top, "pSD", bar.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def cupped(folder, kind, reach):
    """A closed ring around the instance alone, holding a U of bare Activ drawn in the top cell.

    The U opens upward and its arms end reach nm above the top of the instance's box,
    so it wraps the instance only when reach is not negative.
    """
    layout, top, box = _setup(f"gr_cupped_{kind}", kind)
    ring(layout, top, kind, box.enlarged(2 * SPACE, 2 * SPACE), NETS[kind])
    low = box.enlarged(500, 500)
    for bar in (db.Box(low.left, low.bottom, box.left - 200, box.top + reach),
                db.Box(box.right + 200, low.bottom, low.right, box.top + reach),
                db.Box(low.left, low.bottom, low.right, box.bottom - 200)):
        _draw(layout, top, "Activ", bar)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def stray_beside(folder, kind):
    """A closed ring labelled on its strap, and a second label of the net where no metal is."""
    entries = closed(folder, kind)
    layout = db.Layout()
    path = folder / f"gr_closed_{kind}.gds"
    layout.read(str(path))
    top = layout.cell(f"gr_closed_{kind}")
    _draw(layout, top, "Metal1.text", db.Text(NETS[kind], db.Trans(-20000, -20000)))
    _write(layout, folder, top)
    return entries


# contacts along the ring

TALL = 20000


def sparse(folder, kind, gap, both=False):
    """A closed ring around a tall instance, its left column without contacts over gap nm about the middle.

    With both, the right column has the same gap.
    """
    layout, top, box = _setup(f"gr_sparse_{kind}", kind, height=TALL)
    ring(layout, top, kind, box.enlarged(SPACE, SPACE), NETS[kind], left_gap=gap, right_gap=gap if both else 0)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def unstrapped(folder, kind):
    """A closed ring around a tall instance whose left column keeps its contacts but has no Metal1 over them."""
    layout, top, box = _setup(f"gr_unstrapped_{kind}", kind, height=TALL)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    metal = layout.layer(*kit.LAYERS["Metal1"])
    strap = db.Region(top.shapes(metal)) - db.Region(db.Box(inner.left - RING, inner.bottom, inner.left, inner.top))
    top.shapes(metal).clear()
    top.shapes(metal).insert(strap)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def two_loops(folder, kind, sparse_ring, bridged, order="inner"):
    """Two closed rings of the kind around a tall instance, contacted all round, the net's label on the inner one.

    sparse_ring ("inner", "outer", "both" or None) names the rings whose left column has no
    contacts over 16 um, bridged joins the outer ring's strap to the inner one's with
    Metal1, and order names the ring drawn first.
    """
    layout, top, box = _setup(f"gr_loops_{kind}", kind, height=TALL)
    inner = box.enlarged(SPACE, SPACE)
    arounds = {"inner": inner, "outer": inner.enlarged(RING + SPACE, RING + SPACE)}
    for name in (order, "outer" if order == "inner" else "inner"):
        left_gap = 16000 if sparse_ring in (name, "both") else 0
        ring(layout, top, kind, arounds[name], NETS[kind], left_gap=left_gap,
             label="Metal1" if name == "inner" else None)
    if bridged:
        middle = box.center().x
        _draw(layout, top, "Metal1", db.Box(middle - 250, arounds["outer"].bottom - RING // 2,
                                            middle + 250, inner.bottom - RING // 2))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


# what the hole holds, and what cuts the ring

def device(folder, kind, what, where):
    """A closed ring with a device drawn in the top cell against the middle of its left side.

    what is "mos" (Activ of the other implant across a GatPoly bar, under ThickGateOx),
    "resistor" (a PolyRes body between GatPoly heads), "poly" (a GatPoly bar alone) or
    "mim". where is "inside", from the ring's inner edge into its hole, or "outside",
    from its outer edge away from it.
    """
    layout, top, box = _setup(f"gr_device_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    x = inner.left if where == "inside" else inner.left - RING - 800
    y = box.center().y
    if what == "mos":
        activ = db.Box(x, y - 1000, x + 800, y + 1000)
        _draw(layout, top, "Activ", activ)
        _draw(layout, top, "GatPoly", db.Box(x + 300, y - 1180, x + 450, y + 1180))
        _draw(layout, top, "ThickGateOx", activ.enlarged(270, 270))
        if kind == "nwell":
            _draw(layout, top, "pSD", activ)
    elif what in ("resistor", "poly"):
        body = db.Box(x + 150, y - 1000, x + 650, y + 1000)
        if what == "resistor":
            _draw(layout, top, "PolyRes", body)
            for head in (db.Box(body.left, body.bottom - 430, body.right, body.bottom),
                         db.Box(body.left, body.top, body.right, body.top + 430)):
                _draw(layout, top, "GatPoly", head)
        else:
            _draw(layout, top, "GatPoly", body.enlarged(0, 430))
    else:
        _draw(layout, top, "MIM", db.Box(x + 100, y - 700, x + 700, y + 700))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def gated(folder, kind, reach):
    """A closed ring with a GatPoly bar over the middle of its left side.

    The bar runs from 180 nm outside the ring to reach nm past its inner edge.
    """
    layout, top, box = _setup(f"gr_gated_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    y = box.center().y
    _draw(layout, top, "GatPoly", db.Box(inner.left - RING - 180, y - 250, inner.left + reach, y + 250))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


# labels of other nets, and labels inside placed cells

OTHERS = ("vdd", "iout")


def foreign(folder, kind, names=OTHERS[:1], metal="Metal5", missing=None):
    """A closed ring with a stack up to metal on its top strap for each of names, labelled with that name.

    The stacks are drawn in the order of names, vdd left of the middle and iout right of it.
    """
    layout, top, box = _setup(f"gr_foreign_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind])
    y = inner.top + RING // 2
    for name in names:
        x = inner.center().x + (1000 if OTHERS.index(name) else -1000)
        stack(layout, top, db.Point(x, y), metal, name, missing)
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def beside(folder, kind, distance):
    """A closed ring with a Metal1 pad labelled vdd above its top strap, distance nm from the strap's outer edge."""
    layout, top, box = _setup(f"gr_beside_{kind}", kind)
    outer = ring(layout, top, kind, box.enlarged(SPACE, SPACE), NETS[kind])
    middle = outer.center().x
    pad = db.Box(middle - PAD // 2, outer.top + distance, middle + PAD // 2, outer.top + distance + PAD)
    _draw(layout, top, "Metal1", pad)
    _draw(layout, top, "Metal1.text", db.Text("vdd", db.Trans(pad.center().x, pad.center().y)))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def shorted_loops(folder, kind, order, inner_short=True):
    """Two closed rings around the instance, each with contacts, the outer one labelled iout on its strap.

    The inner ring carries the net's label and, with inner_short, a stack up to a Metal5
    label vdd on its top strap. order names the ring drawn first.
    """
    layout, top, box = _setup(f"gr_shorted_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    for name in (order, "outer" if order == "inner" else "inner"):
        if name == "outer":
            ring(layout, top, kind, inner.enlarged(RING + SPACE, RING + SPACE), "iout")
            continue
        ring(layout, top, kind, inner, NETS[kind])
        if inner_short:
            stack(layout, top, db.Point(inner.center().x, inner.top + RING // 2), "Metal5", "vdd")
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def pinned(folder, kind, text, where):
    """A closed ring with a Metal1 pad labelled text in a placed cell of its own, over the middle of its top strap.

    where is "cell" for the label in the placed cell alone, where the ring's own label
    is left out, "top" for the same label drawn in the top cell over the same pad
    instead, or "beside" for the placed cell's label together with the ring's own label.
    """
    layout, top, box = _setup(f"gr_pinned_{kind}", kind)
    inner = box.enlarged(SPACE, SPACE)
    ring(layout, top, kind, inner, NETS[kind], label="Metal1" if where == "beside" else None)
    pin = layout.create_cell(f"pin_{text}")
    _draw(layout, pin, "Metal1", db.Box(-PAD // 2, -PAD // 2, PAD // 2, PAD // 2))
    at = db.Trans(inner.center().x, inner.top + RING // 2)
    label = db.Text(text, db.Trans())
    if where == "top":
        _draw(layout, top, "Metal1.text", label.transformed(at))
    else:
        _draw(layout, pin, "Metal1.text", label)
    top.insert(db.CellInstArray(pin.cell_index(), at))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def blank_label(folder, kind, text):
    """A closed ring with a Metal1 label of the given text, which names no net, beside the net's own label."""
    layout, top, box = _setup(f"gr_blank_{kind}", kind)
    outer = ring(layout, top, kind, box.enlarged(SPACE, SPACE), NETS[kind])
    _draw(layout, top, "Metal1.text", db.Text(text, db.Trans(outer.center().x, outer.top - RING // 2)))
    _write(layout, folder, top)
    return [entry(top.name, PROTECTS[kind], kind, NETS[kind])]


def pinned_stray(folder, kind):
    """The net's label inside a placed cell on the ring, and the top cell's own label of the net where no metal is."""
    entries = pinned(folder, kind, NETS[kind], "cell")
    layout = db.Layout()
    layout.read(str(folder / f"gr_pinned_{kind}.gds"))
    top = layout.cell(f"gr_pinned_{kind}")
    _draw(layout, top, "Metal1.text", db.Text(NETS[kind], db.Trans(-20000, -20000)))
    _write(layout, folder, top)
    return entries
