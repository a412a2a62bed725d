"""Layout of the ring-oscillator probe: its stage rows inside a substrate ring and an n-well ring."""

import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from blocks.ring_oscillator import ring_oscillator as block
from luzprim import gds, kit
from luzprim.floorplan import WIRE, Floorplan
from luzprim.primitives import guard_ring

NAME = block.NAME
CORE = block.STAGES_CELL
PORTS = block.PORTS

RING_WIDTH = 500
# the substrate ring's pSD and the n-well ring's own NWell between the two rings (pSD.d, NW.f)
RING_GAP = 700
STRAP = 1000
STRAP_PITCH = 10000
PIN_REACH = 1000            # en and probe beyond the outer ring
M1, M2, M3 = "Metal1", "Metal2", "Metal3"
SIDES = ("left", "right", "bottom", "top")


def layout(cell):
    """The block's top cell and its ports."""
    plan = Floorplan(NAME)
    core = plan.place("xstages", cell, 0, 0, 0)
    port = plan.port

    # the substrate ring at its least spacing, the n-well ring around it
    least, _rule = guard_ring.least_spacing(SimpleNamespace(name=CORE, layout=cell.layout, top=cell.top), "psub")
    inner = core.enlarged(least, least)
    inner_straps = dict(zip(SIDES, guard_ring.draw_strips(plan.top, "psub", guard_ring.ring_strips(inner, RING_WIDTH))))
    outer = inner.enlarged(RING_WIDTH + RING_GAP, RING_WIDTH + RING_GAP)
    hole = outer.enlarged(-kit.RULES["NW.e"], -kit.RULES["NW.e"])
    outer_straps = dict(zip(SIDES, guard_ring.draw_strips(plan.top, "nwell", guard_ring.ring_strips(outer, RING_WIDTH),
                                                          well_hole=hole)))
    for net, straps in (("vss", inner_straps), ("vdd", outer_straps)):
        for strap in straps.values():
            plan.wires.setdefault(M1, []).append((net, strap))

    # vss: the substrate tie row down onto the inner ring
    tie = port("xstages", "vss")
    for x in range(tie.left + STRAP, tie.right - STRAP // 2, STRAP_PITCH):
        plan.add("vss", M1, db.Box(x - STRAP // 2, inner_straps["bottom"].center().y, x + STRAP // 2, tie.center().y))

    # vdd: the n-well tie row up over the inner ring onto the outer ring, on Metal2
    tie = port("xstages", "vdd")
    ring_y = outer_straps["top"].center().y
    for x in range(tie.left + STRAP, tie.right - STRAP // 2, STRAP_PITCH):
        plan.via("vdd", M1, M2, (x, tie.center().y))
        plan.via("vdd", M1, M2, (x, ring_y))
        plan.wire("vdd", M2, (x, tie.center().y), (x, ring_y))

    # en and probe out over both rings on Metal3
    ports = []
    for net, side in (("en", "left"), ("probe", "right")):
        end = port("xstages", net)
        y = end.center().y
        edge = outer.left - RING_WIDTH - PIN_REACH if side == "left" else outer.right + RING_WIDTH + PIN_REACH
        plan.wire(net, M3, end.center(), (edge, y))
        ports.append(plan.label(net, M3, db.Box(edge - WIRE // 2, y - WIRE // 2, edge + WIRE // 2, y + WIRE // 2)))
    for net, straps in (("vdd", outer_straps), ("vss", inner_straps)):
        ports.append(plan.label(net, M1, straps["bottom"]))

    return plan.finish(NAME, ports, PORTS)


def write(gds_dir):
    drawn, _top, _ports = layout(block.stages_cell())
    return gds.write(drawn, Path(gds_dir) / f"{NAME}.gds")


def main(argv=None):
    return gds.command("python -m blocks.ring_oscillator.layout", NAME, write, argv)


if __name__ == "__main__":
    sys.exit(main())
