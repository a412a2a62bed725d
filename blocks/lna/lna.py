"""The differential LNA, assembled from the primitive cells and its bias stack."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from blocks.lna import bias
from luzprim import assembly, catalog, draw, gds, kit, views
from luzprim.floorplan import ARRAY_CUTS, WIRE, Floorplan
from luzprim.primitives import guard_ring

NAME = "lna"
GENERATOR = "blocks/lna/lna.py"
PORTS = ("inp", "inn", "outp", "outn", "vocm", "ibias", "vdd", "vss")
PINS = [("inp", "left"), ("inn", "left"), ("outp", "right"), ("outn", "right"), ("vocm", "left"),
        ("ibias", "left"), ("vdd", "top"), ("vss", "bottom")]

# instances: name, cell and the LNA net on each port
# Side A of the input pair takes inp, so its drain side drives outn.
INSTANCES = (
    ("xinput", "dp_pmos_input", dict(da="xa", db="xb", ga="inp", gb="inn", s="tail", b="vdd")),
    # the cascodes' well sits on the tail, which keeps their body effect small
    ("xcascode", "dp_pmos_cascode", dict(da="outn", db="outp", ga="pcasc", gb="pcasc", sa="xa", sb="xb", b="tail")),
    ("xload", "dp_nmos_load", dict(da="outn", db="outp", ga="gl", gb="gl", s="vss", b="vss")),
    ("xsense", "res_lna_sense", dict(a1="outn", a2="sense", b1="outp", b2="sense", b="vss")),
    ("xcc", "cap_lna_cc", dict(top="gl", bot="sense")),
    ("xtail", "mir_pmos_tail", dict(dr="pref", do="tail", g="pref", gc="pcas", s="vdd", b="vdd")),
    ("xbias", "mir_nmos_bias", dict(dr="ibias", do="pref", g="ibias", gc="ncas", s="vss", b="vss")),
    ("xcmfb", "dp_pmos_cmfb", dict(da="cmd", db="gl", ga="sense", gb="vocm", s="ctail", b="vdd")),
    ("xcmfb_load", "mir_nmos_cmfb", dict(dr="cmd", do="gl", g="cmd", gc="ncas", s="vss", b="vss")),
    # bias stack: the CMFB tail and the cascode gate voltages
    ("xbias_p", "lna_bias_p", dict(vdd="vdd", pref="pref", pcas="pcas", ctail="ctail", pb="pb", ncas="ncas",
                                   pcasc="pcasc", b="vdd")),
    ("xbias_n", "lna_bias_n", dict(vss="vss", ibias="ibias", pb="pb", ncas="ncas", pcasc="pcasc", pcas="pcas",
                                   b="vss")),
)



def cells():
    """The primitive and bias-stack cells that the LNA places, by name."""
    table = catalog.builders()
    for cell in bias.bias_cells():
        table[cell.name] = (lambda cell=cell: cell)
    return {cell: table[cell]() for cell in dict.fromkeys(cell for _name, cell, _nets in INSTANCES)}


def netlist(built):
    """The LNA's own subcircuit, flat: every device of every placed cell."""
    generator = f"{GENERATOR} from the catalog and blocks/lna/params.toml"
    return assembly.subcircuit(NAME, PORTS, INSTANCES, built, generator)


def symbol():
    return views.symbol(NAME, PINS, GENERATOR)


def schematic(built):
    """An xschem schematic that places the cells' symbols with net labels."""
    return assembly.schematic(NAME, PORTS, INSTANCES, built, GENERATOR)


# layout
# Each pair is turned a quarter, so its Metal3 bars run across the block and face its neighbour's.

RING_WIDTH = 500
RING_SPACE = 1000
GAP = 1500
LEFT, RIGHT = -72000, 76000
TRUNKS = {"pcasc": 70500, "ncas": 71500, "ctail": 72500, "vdd": 73750, "vss": 76000}
TRUNK_WIDTH = {"vdd": 1000, "vss": 2600}
RAIL_WIDTH, PIN_WIDTH = 4000, 1000
VOCM_Y, GL_Y, RAIL_VSS = -3500, -2000, -7000
M1, M2, M3, M4, M5, TM1 = "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"
# strap positions across the pairs
XA_XB = ((-42000, "xa"), (-30000, "xb"), (-18000, "xb"), (-6000, "xa"),
         (6000, "xa"), (18000, "xb"), (30000, "xb"), (42000, "xa"))
OUTPUTS = ((-6000, "outn"), (-2000, "outp"), (2000, "outp"), (6000, "outn"))
GL_STRAPS = (-6000, 10000)
SIDES = ("left", "right", "bottom", "top")


def _x(box):
    return box.center().x


def _y(box):
    return box.center().y


# guard rings: protected cell, kind and net
RINGS = (
    ("dp_pmos_input", "nwell", "vdd"),
    ("dp_nmos_load", "psub", "vss"),
)


def draw_rings(plan, boxes):
    """The guard rings around the protected instances; returns each ring's Metal1 straps by side."""
    straps = {}
    for protects, kind, net in RINGS:
        strips = dict(zip(SIDES, guard_ring.ring_strips(boxes[protects].enlarged(RING_SPACE, RING_SPACE), RING_WIDTH)))
        drawn = guard_ring.draw_strips(plan.top, kind, strips.values())
        straps[protects] = dict(zip(strips, drawn))
        for strap in drawn:
            plan.wires.setdefault(M1, []).append((net, strap))
    return straps


def layout(built):
    """The LNA's top cell and its ports."""
    plan = Floorplan(NAME)
    port = plan.port
    ports = []

    def pin(net, layer, point):
        x, y = point
        ports.append(plan.label(net, layer, db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)))

    # the axis: loads, cascodes and the input pair, bottom up
    half = built["dp_pmos_input"].top.bbox().height() // 2
    load_width = built["dp_nmos_load"].top.bbox().height()
    load = plan.place("xload", built["dp_nmos_load"], 3, -load_width // 2, RING_SPACE + RING_WIDTH)
    cascode = plan.place("xcascode", built["dp_pmos_cascode"], 3, -half, load.top + RING_SPACE + RING_WIDTH + 3000)
    pair = plan.place("xinput", built["dp_pmos_input"], 1, -half, cascode.top + GAP + RING_SPACE + RING_WIDTH)
    boxes = {"dp_pmos_input": pair, "dp_nmos_load": load}

    # band above: tail mirror left, bias mirror and bias stack right
    band = pair.top + RING_SPACE + RING_WIDTH + kit.RULES["NW.e"] + 2000
    tail = plan.place("xtail", built["mir_pmos_tail"], 0, -55000, band)
    mirror = plan.place("xbias", built["mir_nmos_bias"], 0, 8000, band)
    stack_n = plan.place("xbias_n", built["lna_bias_n"], 0, 8000, mirror.top + 2500)
    stack_p = plan.place("xbias_p", built["lna_bias_p"], 0, 8000, stack_n.top + 2500)
    rail_vdd = stack_p.top + 1500 + RAIL_WIDTH // 2

    # band below: capacitor left, CMFB amplifier and sense resistors right
    capacitor = plan.place("xcc", built["cap_lna_cc"], 0, -55000, 3000)
    plan.place("xsense", built["res_lna_sense"], 2, 50000, 30000)
    plan.place("xcmfb", built["dp_pmos_cmfb"], 0, 24000, 20000)
    plan.place("xcmfb_load", built["mir_nmos_cmfb"], 0, 24000, 0)

    straps = draw_rings(plan, boxes)

    # xa and xb: input drains to cascode sources
    top, bottom = _y(port("xinput", "ga")), _y(port("xcascode", "ga"))
    for x, net in XA_XB:
        drain, source = ("da", "sa") if net == "xa" else ("db", "sb")
        plan.wire(net, M4, (x, bottom), (x, top))
        plan.via(net, M3, M4, (x, _y(port("xinput", drain))))
        plan.via(net, M3, M4, (x, _y(port("xcascode", source))))

    # outputs: cascode drains to load drains
    top, bottom = _y(port("xcascode", "gb", "right")), _y(port("xload", "ga"))
    for x, net in OUTPUTS:
        drain = "da" if net == "outn" else "db"
        plan.wire(net, M4, (x, bottom), (x, top))
        plan.via(net, M3, M4, (x, _y(port("xcascode", drain, "right"))))
        plan.via(net, M3, M4, (x, _y(port("xload", drain))))

    # tail: both mirror outputs into the pair's common source, and on to the cascodes' well
    source_top = _y(port("xinput", "s", "right"))
    for end in ("left", "right"):
        stub = port("xtail", "do", end)
        plan.wire("tail", M4, stub.center(), (_x(stub), source_top))
        plan.via("tail", M3, M4, stub.center())
        plan.via("tail", M3, M4, (_x(stub), source_top))
    well = port("xcascode", "b")
    source_bottom = _y(port("xinput", "s"))
    entry = port("xinput", "s").left + 450
    plan.path("tail", M4, [(entry, source_bottom), (_x(well), source_bottom), well.center()])
    plan.via("tail", M3, M4, (entry, source_bottom))
    plan.via("tail", M1, M4, well.center())

    # inputs from the left edge onto the pair's outer gate bars
    for net, gate in (("inp", "ga"), ("inn", "gb")):
        level = _y(port("xinput", gate, "right"))
        plan.wire(net, M4, (LEFT, level), (entry, level))
        plan.via(net, M3, M4, (entry, level))
        pin(net, M4, (LEFT, level))

    # pcasc: both cascode gates from the right end of their bars
    end = port("xcascode", "ga").right - 450
    gates = [_y(port("xcascode", gate)) for gate in ("ga", "gb")]
    plan.wire("pcasc", M4, (end, gates[0]), (end, gates[1]))
    for level in gates:
        plan.via("pcasc", M3, M4, (end, level))
    plan.wire("pcasc", M4, (end, gates[1]), (TRUNKS["pcasc"], gates[1]))
    plan.via("pcasc", M4, M5, (TRUNKS["pcasc"], gates[1]))

    # outputs on to the sense resistors and the pins
    for net, resistor, drain in (("outn", "a1", "da"), ("outp", "b1", "db")):
        head = port("xsense", resistor).center()
        level = _y(port("xcascode", drain, "right"))
        plan.wire(net, M4, head, (head.x, level))
        plan.via(net, M2, M4, head)
        plan.via(net, M3, M4, (head.x, level))
        plan.wire(net, M4, (end - 4000, level), (RIGHT, level))
        plan.via(net, M3, M4, (end - 4000, level))
        pin(net, M4, (RIGHT, level))

    # sense: resistor midpoints, the capacitor's bottom plate and the CMFB input
    heads = [port("xsense", resistor).center() for resistor in ("a2", "b2")]
    for head in heads:
        plan.via("sense", M2, M5, head)
    plan.wire("sense", M5, (capacitor.right - 500, heads[0].y), (heads[-1].x, heads[0].y))
    gate = port("xcmfb", "ga")
    plan.wire("sense", M4, (_x(gate), gate.top - 400), (_x(gate), heads[0].y))
    plan.via("sense", M3, M4, (_x(gate), gate.top - 400))
    plan.via("sense", M4, M5, (_x(gate), heads[0].y))

    # gl: load gates, the capacitor's top plate, the CMFB output and its mirror
    gates = [_y(port("xload", gate, "right")) for gate in ("ga", "gb")]
    for x in GL_STRAPS:
        plan.wire("gl", M4, (x, GL_Y), (x, gates[1]))
        for level in gates:
            plan.via("gl", M3, M4, (x, level))
        plan.via("gl", M4, M5, (x, GL_Y))
    drain, stub = port("xcmfb", "db"), port("xcmfb_load", "do")
    for point in ((_x(drain), drain.bottom + 400), (_x(stub), _y(stub))):
        plan.wire("gl", M4, (point[0], GL_Y), point)
        plan.via("gl", M3, M4, point)
        plan.via("gl", M4, M5, (point[0], GL_Y))
    plate = _x(capacitor)
    plan.wire("gl", M5, (plate, GL_Y), (_x(drain), GL_Y), width=800)
    reach = kit.RULES["TV1.a"] // 2 + kit.RULES["TV1.d"]
    plan.add("gl", TM1, db.Box(plate - kit.RULES["TM1.a"] // 2, GL_Y - reach, plate + kit.RULES["TM1.a"] // 2,
                               capacitor.bottom + 2000))
    plan.via("gl", M5, TM1, (plate, GL_Y))

    # vocm from the left edge to the CMFB pair's other gate
    gate = port("xcmfb", "gb")
    jog = gate.left - 1000
    plan.wire("vocm", M5, (LEFT, VOCM_Y), (jog, VOCM_Y))
    plan.path("vocm", M4, [(jog, VOCM_Y), (jog, gate.bottom + 400), (_x(gate), gate.bottom + 400)])
    plan.via("vocm", M4, M5, (jog, VOCM_Y))
    plan.via("vocm", M3, M4, (_x(gate), gate.bottom + 400))
    pin("vocm", M5, (LEFT, VOCM_Y))

    # cmd: CMFB pair drain into its mirror's diode
    drain = port("xcmfb", "da")
    sink, diode = port("xcmfb_load", "dr", "right"), port("xcmfb_load", "g", "right")
    turn = _x(diode) - 1500
    plan.path("cmd", M4, [(_x(drain), drain.bottom + 400), (_x(drain), _y(sink)), (turn, _y(sink)),
                          (turn, _y(diode)), diode.center()])
    for point in ((_x(drain), drain.bottom + 400), sink.center(), diode.center()):
        plan.via("cmd", M3, M4, point)

    # CMFB tail, load cascode gate and well from the trunks
    for net, end, lower in (("ctail", port("xcmfb", "s", "right"), M3), ("ncas", port("xcmfb_load", "gc", "right"), M3),
                            ("vdd", port("xcmfb", "b"), M1)):
        plan.wire(net, M4, end.center(), (TRUNKS[net], _y(end)))
        plan.via(net, lower, M4, end.center())
        plan.via(net, M4, M5, (TRUNKS[net], _y(end)))

    # vss in the band below
    for end, lower in ((port("xcmfb_load", "s", "right"), M3), (port("xcmfb_load", "b"), M1)):
        plan.wire("vss", M4, end.center(), (_x(end), RAIL_VSS))
        plan.via("vss", lower, M4, end.center())
    # The loads' source bar is tapped along its length by four Metal4 drops to the rail, between the
    # gl straps.
    bar = port("xload", "s", "right")
    rail_top = RAIL_VSS + RAIL_WIDTH // 2
    for left, right in ((-8200, -6800), (-5000, 4000), (5000, 9200), (10800, 12700)):
        plan.via_array("vss", M3, M4, db.Box(left, bar.bottom, right, bar.top))
        plan.add("vss", M4, db.Box(left, rail_top - 2000, right, bar.top))

    # Each source track of the loads runs the length of the pair, so it is doubled on Metal3 and Metal4
    # between the bar stacks.
    low, high = port("xload", "gb", "right").top + 500, port("xload", "ga").bottom - 500
    for track in plan.tracks("xload", "s"):
        plan.via_array("vss", M2, M4, db.Box(track.left, low, track.right, high))
        plan.add("vss", M4, db.Box(_x(track) - 1000, bar.bottom, _x(track) + 1000, high))
    ring = straps["dp_nmos_load"]
    plan.wire("vss", M4, (-12000, _y(ring["bottom"])), (-12000, RAIL_VSS))
    plan.via("vss", M1, M4, (-12000, _y(ring["bottom"])))
    body = port("xload", "b")
    plan.add("vss", M1, db.Box(_x(ring["left"]), _y(body) - 500, _x(body), _y(body) + 500))
    body = port("xsense", "b")
    corner = (body.left + 400, _y(body) - 2500)
    plan.path("vss", M4, [(body.left + 400, _y(body)), corner, (TRUNKS["vss"], corner[1])])
    plan.via("vss", M1, M4, (body.left + 400, _y(body)))
    plan.via("vss", M4, M5, (TRUNKS["vss"], corner[1]))

    # pref: the bias mirror's output into the tail mirror's diode and the stack's mirror units
    pref_x, vdd_x = -2000, -500
    gate_cascode = port("xtail", "gc", "right")
    stubs = [port("xtail", stub, "right") for stub in ("dr", "g")]
    for stub in stubs:
        plan.wire("pref", M4, stub.center(), (pref_x, _y(stub)))
        plan.via("pref", M3, M4, stub.center())
        plan.via("pref", M4, M5, (pref_x, _y(stub)))
    output = port("xbias", "do")
    stack_pref = port("xbias_p", "pref")
    level = _y(gate_cascode) + 3000
    plan.wire("pref", M5, (pref_x, _y(output)), (pref_x, level))
    for point, end in (((pref_x, _y(output)), output), ((pref_x, level), db.Box(stack_pref.left, level, stack_pref.right, level))):
        plan.wire("pref", M4, point, (_x(end), point[1]))
        plan.via("pref", M4, M5, point)
        plan.via("pref", M3, M4, (_x(end), point[1]))

    # vdd over the tail mirror's source track
    # The track is one Metal2 line across the whole row, so it is strapped on Metal3 to Metal5 along
    # its length and fed from the rail by two wide Metal5 drops. Fed through its end pads alone, the
    # sources sat 53 mV below the pin.
    track = port("xtail", "s")
    level = _y(track)
    start, end = track.left, _x(port("xtail", "do", "right")) - 1000
    plan.add("vdd", M3, db.Box(start, level - 1000, _x(port("xtail", "dr", "right")) + 1000, level + 1000))
    plan.via_array("vdd", M3, M5, db.Box(start, level - 1000, end, level + 1000))
    size, space, _enclosure = ARRAY_CUTS["Via2"]
    draw.cut_row(plan.top, "Via2", start + 800, level - size // 2, _x(port("xtail", "dr", "right")) + 500,
                 level + size // 2, size, space)
    rail_bottom = rail_vdd - RAIL_WIDTH // 2
    for x in (-40000, -22000):
        plan.add("vdd", M5, db.Box(x - 4000, level - 1000, x + 4000, rail_bottom + 1000))

    # vdd: tail mirror source, stack, wells and the ring around the pair
    source = port("xtail", "s", "right")
    plan.wire("vdd", M4, source.center(), (vdd_x, _y(source)))
    plan.via("vdd", M3, M4, source.center())
    plan.via("vdd", M4, M5, (vdd_x, _y(source)))
    plan.wire("vdd", M5, (vdd_x, _y(source)), (vdd_x, rail_vdd))
    supply = port("xbias_p", "vdd")
    for end in ("left", "right"):
        feed = port("xbias_p", "vdd", end)
        plan.via_array("vdd", M3, M4, db.Box(feed.left, feed.top - 2000, feed.right, feed.top))
        plan.add("vdd", M4, db.Box(feed.left, feed.top - 2000, feed.right, rail_bottom + 2000))
    level = _y(gate_cascode) + 6000
    plan.wire("vdd", M4, (vdd_x, level), (_x(supply), level))
    plan.via("vdd", M4, M5, (vdd_x, level))
    plan.via("vdd", M3, M4, (_x(supply), level))
    ring = straps["dp_pmos_input"]
    body = port("xtail", "b")
    for x in range(body.left + 2000, body.right - 1000, 8000):
        plan.add("vdd", M1, db.Box(x - 500, ring["top"].bottom, x + 500, _y(body)))
    body = port("xinput", "b")
    for y in range(body.bottom + 2000, body.top - 1000, 8000):
        plan.add("vdd", M1, db.Box(_x(body), y - 500, _x(ring["right"]), y + 500))
    plan.via("vdd", M1, M4, (_x(ring["right"]), _y(body)))
    plan.wire("vdd", M4, (_x(ring["right"]), _y(body)), (TRUNKS["vdd"], _y(body)))
    plan.via("vdd", M4, M5, (TRUNKS["vdd"], _y(body)))

    # ibias from the left edge into the bias mirror's diode and the stack
    gate, sink = port("xbias", "g"), port("xbias", "dr")
    plan.wire("ibias", M5, (LEFT, _y(gate)), gate.center())
    plan.via("ibias", M3, M5, gate.center())
    plan.wire("ibias", M4, sink.center(), (_x(sink), _y(gate)))
    plan.via("ibias", M3, M4, sink.center())
    plan.via("ibias", M4, M5, (_x(sink), _y(gate)))
    stack_ibias = port("xbias_n", "ibias")
    plan.wire("ibias", M4, (_x(stack_ibias), _y(gate)), (_x(stack_ibias), stack_n.bottom + 8000))
    plan.via("ibias", M4, M5, (_x(stack_ibias), _y(gate)))
    plan.via("ibias", M3, M4, (_x(stack_ibias), stack_n.bottom + 8000))
    pin("ibias", M5, (LEFT, _y(gate)))

    # bias mirror source and body, and its cascode gate
    source, body = port("xbias", "s"), port("xbias", "b")
    plan.wire("vss", M4, source.center(), (TRUNKS["vss"], _y(source)), width=1000)
    plan.via("vss", M3, M4, source.center())
    plan.via_array("vss", M4, M5, db.Box(TRUNKS["vss"] - 500, _y(source) - 500, TRUNKS["vss"] + 500, _y(source) + 500))
    for track in plan.tracks("xbias", "s"):
        plan.via_array("vss", M2, M4, db.Box(track.left + 800, track.bottom, _x(port("xbias", "gc", "right")) - 500,
                                             track.top))
    plan.wire("vss", M4, (body.right - 1000, _y(body)), (body.right - 1000, _y(source)))
    plan.via("vss", M1, M4, (body.right - 1000, _y(body)))
    gate_n = port("xbias", "gc", "right")
    plan.wire("ncas", M4, gate_n.center(), (TRUNKS["ncas"], _y(gate_n)))
    plan.via("ncas", M3, M4, gate_n.center())
    plan.via("ncas", M4, M5, (TRUNKS["ncas"], _y(gate_n)))

    # pcas: tail mirror cascode gate, the stack's diode and its cascoded sinks
    stack_pcas = port("xbias_p", "pcas")
    plan.wire("pcas", M4, gate_cascode.center(), (_x(stack_pcas), _y(gate_cascode)))
    plan.via("pcas", M3, M4, gate_cascode.center())
    plan.via("pcas", M3, M4, (_x(stack_pcas), _y(gate_cascode)))
    sinks = port("xbias_n", "pcas")
    plan.wire("pcas", M4, (_x(sinks), stack_n.bottom + 4000), (_x(sinks), _y(gate_cascode)))
    plan.via("pcas", M3, M4, (_x(sinks), stack_n.bottom + 4000))

    # pb between the two stack cells
    low, high = port("xbias_n", "pb"), port("xbias_p", "pb")
    plan.path("pb", M4, [(_x(low), stack_n.bottom + 6000), (_x(low), stack_p.bottom + 3000),
                         (_x(high), stack_p.bottom + 3000)])
    plan.via("pb", M3, M4, (_x(low), stack_n.bottom + 6000))
    plan.via("pb", M3, M4, (_x(high), stack_p.bottom + 3000))

    # the stack's right bars to the trunks, and its bodies
    for name, base, nets in (("xbias_n", stack_n.bottom, (("pcasc", 5000), ("ncas", 8000), ("vss", 11000))),
                             ("xbias_p", stack_p.bottom, (("pcasc", 6000), ("ncas", 9000), ("ctail", 12000)))):
        for net, rise in nets:
            end = port(name, net, "right")
            if net == "vss":
                plan.wire(net, M4, (_x(end), base + rise), (TRUNKS[net], base + rise), width=1000)
                plan.via_array(net, M3, M4, db.Box(end.left, base + rise - 500, end.right, base + rise + 500))
                plan.via_array(net, M4, M5, db.Box(TRUNKS[net] - 500, base + rise - 500, TRUNKS[net] + 500,
                                                   base + rise + 500))
                continue
            plan.wire(net, M4, (_x(end), base + rise), (TRUNKS[net], base + rise))
            plan.via(net, M3, M4, (_x(end), base + rise))
            plan.via(net, M4, M5, (TRUNKS[net], base + rise))
    inner = (port("xbias_n", "b").left, port("xbias_n", "pcas", "right").left - 500)
    for track in plan.tracks("xbias_n", "vss"):
        plan.via_array("vss", M2, M4, db.Box(inner[0], track.bottom, inner[1], track.top))
    for name, base, net in (("xbias_n", stack_n.bottom, "vss"), ("xbias_p", stack_p.bottom, "vdd")):
        body = port(name, "b")
        corner = (body.right - 1000, base + 2500)
        plan.path(net, M4, [(body.right - 1000, _y(body)), corner, (TRUNKS[net], corner[1])])
        plan.via(net, M1, M4, (body.right - 1000, _y(body)))
        plan.via(net, M4, M5, (TRUNKS[net], corner[1]))

    # trunks on the right edge and the rails
    for net, x in TRUNKS.items():
        ends = [box.center().y for name, box in plan.wires[M5] if name == net and abs(box.center().x - x) < 10]
        low = RAIL_VSS if net == "vss" else min(ends)
        high = rail_vdd if net == "vdd" else max(ends)
        plan.wire(net, M5, (x, low), (x, high), width=TRUNK_WIDTH.get(net, WIRE))
    # Each rail is drawn on Metal3 to Metal5, joined all along. The extraction counts no TopMetal1
    # over a rail, so a rail on Metal5 alone left 2 mV between the vss pin and the loads.
    for net, level in (("vss", RAIL_VSS), ("vdd", rail_vdd)):
        plan.via_array(net, M3, M5, db.Box(LEFT - PIN_WIDTH // 2, level - RAIL_WIDTH // 2, RIGHT + PIN_WIDTH // 2,
                                            level + RAIL_WIDTH // 2))
        ports.append(plan.label(net, M5, db.Box(LEFT, level - PIN_WIDTH // 2, LEFT + PIN_WIDTH, level + PIN_WIDTH // 2)))

    # p+ ring around the block, tied down to the vss rail
    edge = RAIL_WIDTH // 2 + RING_WIDTH
    outline = db.Box(LEFT - GAP, RAIL_VSS - edge, RIGHT + GAP, rail_vdd + edge)
    ring = dict(zip(SIDES, guard_ring.draw_strips(plan.top, "psub", guard_ring.ring_strips(outline, RING_WIDTH))))
    for x in range(LEFT, RIGHT, 10000):
        plan.via("vss", M1, M5, (x, _y(ring["bottom"])))
        plan.wire("vss", M5, (x, _y(ring["bottom"])), (x, RAIL_VSS))

    return plan.finish(NAME, ports, PORTS)


def write(views_dir, gds_dir=None):
    built = cells()
    folder = Path(views_dir)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in bias.bias_cells():
        written += cell.write(views_dir=folder)
    written += views.write_block(folder, NAME, netlist(built), symbol(), schematic(built))
    if gds_dir is not None:
        drawn, _top, _ports = layout(built)
        written.append(gds.write(drawn, Path(gds_dir) / f"{NAME}.gds"))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.lna.lna")
    parser.add_argument("--views", default="build/views")
    parser.add_argument("--gds", help="folder for lna.gds; the layout is drawn only when given")
    arguments = parser.parse_args(argv)
    for path in write(arguments.views, arguments.gds):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
