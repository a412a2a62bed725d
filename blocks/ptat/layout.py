"""Layout of the PTAT core: its cells in one core cell inside a substrate ring, wired net by net."""

import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from blocks.ptat import ptat
from luzprim import gds, kit
from luzprim.floorplan import WIRE, Floorplan
from luzprim.primitives import guard_ring

NAME = ptat.NAME
CORE = "ptat_core"
PORTS = ptat.PORTS

GAP = 500
RING_WIDTH = 500
STRAP = 1000
STRAP_PITCH = 10000
# the first of the resistor chain's levels above its ports, then one a level
LEVEL_START, LEVEL_PITCH = 1500, 1000
M1, M2, M3, M4, M5 = "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"
SIDES = ("left", "right", "bottom", "top")

# guard rings: protected cell, kind and net
RINGS = ((CORE, "psub", "vss"),)


def _x(box):
    return box.center().x


def _y(box):
    return box.center().y


def bar_offset(cell):
    """How far right of the mirror the PMOS bias cell goes for its right vdd bar to meet the mirror's source bar.

    The vdd trunk on Metal4 runs up the mirror's source bar into that vdd bar.
    """
    scratch = Floorplan("scratch")
    scratch.place("xmirror", cell("xmirror"), 0, 0, 0)
    scratch.place("xbias_p", cell("xbias_p"), 0, 0, 0)
    return _x(scratch.port("xmirror", "s", "right")) - _x(scratch.port("xbias_p", "vdd", "right"))


def place(plan, built):
    """The pair along the bottom, the resistor, mirror and PMOS bias above it, the NMOS bias turned on the right.

    The PMOS bias cell sits over the mirror's right end, its vdd bar over the mirror's source bar.
    """
    def cell(name):
        return built[next(cell for instance, cell, _nets in ptat.INSTANCES if instance == name)]

    boxes = {}
    boxes["xpair"] = pair = plan.place("xpair", cell("xpair"), 0, 0, 0)
    boxes["xres"] = resistor = plan.place("xres", cell("xres"), 0, 0, pair.top + GAP)
    # The MOS cells above the pair abut it and each other, so their ThickGateOx and NWell
    # merge; a gap narrower than TGO.e (0.86 um) or NW.b (0.62 um) is a DRC error.
    boxes["xmirror"] = mirror = plan.place("xmirror", cell("xmirror"), 0, resistor.right + GAP, pair.top)
    boxes["xbias_p"] = stack_p = plan.place("xbias_p", cell("xbias_p"), 0, mirror.left + bar_offset(cell),
                                            mirror.top)
    boxes["xbias_n"] = plan.place("xbias_n", cell("xbias_n"), 1, max(pair.right, mirror.right, stack_p.right) + GAP, 0)
    return boxes


def ring_spacing(layout, core):
    """The least spacing of a substrate ring around the core, on the layout grid."""
    least, _rule = guard_ring.least_spacing(SimpleNamespace(name=CORE, layout=layout, top=core), "psub")
    return least


def draw_rings(plan, boxes):
    """The guard rings around the protected cells; returns each ring's Metal1 straps by side."""
    straps = {}
    for protects, kind, net in RINGS:
        strips = guard_ring.ring_strips(boxes[protects], RING_WIDTH)
        straps[protects] = dict(zip(SIDES, guard_ring.draw_strips(plan.top, kind, strips)))
        for strap in straps[protects].values():
            plan.wires.setdefault(M1, []).append((net, strap))
    return straps


def resistor_ends():
    """The resistor's ports by the block's net, its body left out."""
    nets = next(wired for name, _cell, wired in ptat.INSTANCES if name == "xres")
    ends = {}
    for name, net in nets.items():
        if name != "b":
            ends.setdefault(net, []).append(name)
    return ends


def route_resistor(plan, boxes, ring):
    """rs down to the pair, the vptat pieces in series, their vss end and vptat over to the mirror."""
    port = plan.port
    ends = resistor_ends()
    elsewhere = {net for name, _cell, wired in ptat.INSTANCES if name != "xres" for net in wired.values()}
    joins = sorted((net, names) for net, names in ends.items() if net not in elsewhere)
    base = _y(port("xres", ends["rs"][0]))

    # rs: the core resistor's end onto the wide side's source
    head, source = port("xres", ends["rs"][0]), port("xpair", "so")
    plan.path("rs", M4, [source.center(), (_x(source), base), head.center()])
    plan.via("rs", M3, M4, source.center())
    plan.via("rs", M2, M4, head.center())

    # the pieces' joins and the vss ends, each on a Metal4 level of its own over the array
    levels = {}
    for number, (net, names) in enumerate(joins + [("vss", ends["vss"])]):
        level = base + LEVEL_START + number * LEVEL_PITCH
        levels[net] = level
        xs = [_x(port("xres", name)) for name in names]
        for x, name in zip(xs, names):
            plan.via(net, M2, M3, port("xres", name).center())
            plan.wire(net, M3, port("xres", name).center(), (x, level))
            plan.via(net, M3, M4, (x, level))
        plan.wire(net, M4, (min(xs), level), (max(xs), level))

    # the array's tie ring onto the vss level, and out to the block's ring
    tie = port("xres", "b")
    x = tie.right - STRAP
    plan.via("vss", M1, M3, (x, _y(tie)))
    plan.wire("vss", M3, (x, _y(tie)), (x, levels["vss"]))
    plan.via("vss", M3, M4, (x, levels["vss"]))
    plan.wire("vss", M4, (x, levels["vss"]), (max(_x(port("xres", name)) for name in ends["vss"]), levels["vss"]))
    level = _y(boxes["xres"])
    plan.add("vss", M1, db.Box(_x(ring["left"]), level - STRAP // 2, tie.left + STRAP // 2, level + STRAP // 2))

    # vptat: up from the first piece and across to the mirror's vptat group
    head, drain = port("xres", ends["vptat"][0]), port("xmirror", "do3")
    plan.via("vptat", M2, M3, head.center())
    plan.wire("vptat", M3, head.center(), (_x(head), _y(drain)))
    plan.via("vptat", M3, M4, (_x(head), _y(drain)))
    plan.wire("vptat", M4, (_x(head), _y(drain)), drain.center())
    plan.via("vptat", M3, M4, drain.center())


def layout(built):
    """The PTAT core's top cell and its ports."""
    plan = Floorplan(CORE)
    port = plan.port
    boxes = place(plan, built)

    # Wires, ring and pins go into the top cell around the core cell, which the ring
    # check needs as one placed instance.
    core = plan.top
    plan.top = plan.layout.create_cell(NAME)
    plan.top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    spacing = ring_spacing(plan.layout, core)
    ring = draw_rings(plan, {CORE: core.bbox().enlarged(spacing, spacing)})[CORE]
    top_edge = ring["top"].top + guard_ring.METAL_INSET
    ports = []

    def pin(net, layer, x, y):
        ports.append(plan.label(net, layer, db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)))

    route_resistor(plan, boxes, ring)

    # gn: the pair's diode, the mirror's gn group and the NMOS bias
    gate, diode = port("xpair", "g", "right"), port("xpair", "dr", "right")
    sink = port("xbias_n", "gn")
    drain = port("xmirror", "do1")
    plan.path("gn", M4, [drain.center(), (_x(drain), _y(gate)), gate.center(), (_x(gate), _y(sink)),
                         (sink.left + STRAP // 2, _y(sink))])
    plan.wire("gn", M4, diode.center(), (_x(gate), _y(diode)))
    for box in (gate, diode, drain):
        plan.via("gn", M3, M4, box.center())
    plan.via("gn", M3, M4, (sink.left + STRAP // 2, _y(sink)))

    # wide: the pair's wide side into the NMOS cascode
    drain, cascode = port("xpair", "do", "right"), port("xbias_n", "wide")
    plan.path("wide", M4, [drain.center(), (_x(drain), _y(cascode)), (cascode.left + STRAP // 2, _y(cascode))])
    plan.via("wide", M3, M4, drain.center())
    plan.via("wide", M3, M4, (cascode.left + STRAP // 2, _y(cascode)))

    # vss: the pair's narrow side into the NMOS bias, and on down to the ring
    source, sources = port("xpair", "sr", "right"), port("xbias_n", "vss")
    plan.path("vss", M4, [source.center(), (_x(source), _y(sources)), (sources.left + STRAP // 2, _y(sources))])
    plan.via("vss", M3, M4, source.center())
    plan.via("vss", M3, M4, (sources.left + STRAP // 2, _y(sources)))
    tap = sources.right - STRAP // 2
    plan.wire("vss", M4, (tap, _y(sources)), (tap, _y(ring["bottom"])))
    plan.via("vss", M3, M4, (tap, _y(sources)))
    plan.via("vss", M1, M5, (tap, _y(ring["bottom"])))
    pin("vss", M5, tap, _y(ring["bottom"]))

    # gp: the mirror's diode and gate, on to the PMOS bias bar
    diode, gate = port("xmirror", "dr", "right"), port("xmirror", "g", "right")
    bar = port("xbias_p", "gp", "right")
    plan.path("gp", M4, [diode.center(), (_x(bar), _y(diode))])
    plan.path("gp", M4, [gate.center(), (_x(bar), _y(gate)), (_x(bar), bar.bottom + STRAP // 2)])
    plan.via("gp", M3, M4, diode.center())
    plan.via("gp", M3, M4, gate.center())
    plan.via("gp", M3, M4, (_x(bar), bar.bottom + STRAP // 2))

    # pcas: the mirror's cascode gate onto the PMOS bias bar
    gate, bar = port("xmirror", "gc", "right"), port("xbias_p", "pcas", "right")
    plan.path("pcas", M4, [gate.center(), (_x(bar), _y(gate)), (_x(bar), bar.bottom + STRAP // 2)])
    plan.via("pcas", M3, M4, gate.center())
    plan.via("pcas", M3, M4, (_x(bar), bar.bottom + STRAP // 2))

    # the two bias cells, bar to bar
    for net in ("su", "ncas", "pcas", "gp", "vss"):
        left, right = port("xbias_p", net, "right"), port("xbias_n", net, "right")
        start, end = (_x(left), _y(right)), (right.left + STRAP // 2, _y(right))
        plan.wire(net, M4, start, end)
        plan.via(net, M3, M4, start)
        plan.via(net, M3, M4, end)

    # vdd: the mirror's sources and well, the PMOS bias bar and well, and the pin
    source, bar = port("xmirror", "s", "right"), port("xbias_p", "vdd", "right")
    well, bias_well = port("xmirror", "b"), port("xbias_p", "b")
    trunk = _x(source)
    plan.wire("vdd", M4, (trunk, _y(well)), (trunk, bar.bottom + STRAP // 2))
    plan.via("vdd", M3, M4, source.center())
    plan.via("vdd", M3, M4, (_x(bar), bar.bottom + STRAP // 2))
    plan.wire("vdd", M4, (well.right - STRAP, _y(well)), (trunk, _y(well)))
    plan.via("vdd", M1, M4, (well.right - STRAP, _y(well)))
    plan.wire("vdd", M5, (bias_well.right - STRAP, _y(bias_well)), (trunk, _y(bias_well)))
    plan.via("vdd", M1, M5, (bias_well.right - STRAP, _y(bias_well)))
    plan.via("vdd", M4, M5, (trunk, _y(bias_well)))
    plan.via("vdd", M3, M5, (_x(bar), bar.top - STRAP // 2))
    plan.wire("vdd", M5, (_x(bar), bar.top - STRAP // 2), (_x(bar), top_edge - WIRE // 2))
    pin("vdd", M5, _x(bar), top_edge - WIRE // 2)

    # iout and vptat up to their pins
    for net, group in (("iout", "do2"), ("vptat", "do3")):
        drain = port("xmirror", group, "right")
        plan.via(net, M3, M5, drain.center())
        plan.wire(net, M5, drain.center(), (_x(drain), top_edge - WIRE // 2))
        pin(net, M5, _x(drain), top_edge - WIRE // 2)

    # bodies of the pair, the resistor and the NMOS bias onto the ring
    body = port("xpair", "b")
    for x in range(body.left + STRAP, body.right - STRAP // 2, STRAP_PITCH):
        plan.add("vss", M1, db.Box(x - STRAP // 2, _y(ring["bottom"]), x + STRAP // 2, _y(body)))
    body = port("xbias_n", "b")
    for y in range(body.bottom + STRAP, body.top - STRAP // 2, STRAP_PITCH):
        plan.add("vss", M1, db.Box(_x(body), y - STRAP // 2, _x(ring["right"]), y + STRAP // 2))

    return plan.finish(NAME, ports, PORTS)


def write(gds_dir):
    drawn, _top, _ports = layout(ptat.cells())
    return gds.write(drawn, Path(gds_dir) / f"{NAME}.gds")


def main(argv=None):
    return gds.command("python -m blocks.ptat.layout", NAME, write, argv)


if __name__ == "__main__":
    sys.exit(main())
