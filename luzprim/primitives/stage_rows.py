"""CMOS stages on one row of NMOS and one of PMOS, each stage's gates and drains strapped in its own columns."""

from dataclasses import dataclass

import klayout.db as db

from .. import draw, kit, views
from ..floorplan import WIDE_SPACE, Floorplan
from . import mos_array
from .mos_array import STRIPE, TIE_BELOW, TIE_GAP, TIE_HEIGHT, WELL_MARGIN, nm

GENERATOR = "luzprim.primitives.stage_rows"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
KINDS = ("inverter", "nand")
VDD, VSS = "vdd", "vss"

# Vertical plan, in nm
HEAD_CONTACT = 300          # finger edge to its gate contact (Cnt.e with margin)
HEAD_TIE_GAP = 1000         # finger edge on the gate side to the tie row beyond its contacts
WELL_GAP = 1400             # substrate tie row to the PMOS row's lower tie row (NW.f1 and the well's margin)
VERTICAL = draw.STACK_PAD   # Metal2 from a stripe or a gate contact to its net's bridge, as wide as the via pads
BRIDGE = draw.STACK_PAD     # Metal3 between the verticals of one net
BRIDGE_PITCH = 700          # bridge levels, so that the via pads of two levels keep their space
BRIDGE_CLEARANCE = 600      # gate contact's via to the nearest bridge level
BRIDGE_END_GAP = 640        # via pad to via pad of two bridges on one level
# A gate's vertical lies half a stripe pitch from its drain's, so the two keep their Metal2
# space only from this length up.
LEAST_LENGTH = 2 * (VERTICAL + WIDE_SPACE) - STRIPE

STRIPE_HALF = kit.CONTACT_INSET + kit.RULES["Cnt.a"] // 2
GAP_PITCH = 2 * STRIPE_HALF + mos_array.ISLAND_GAP


@dataclass(frozen=True)
class Stage:
    name: str
    kind: str               # "inverter" or "nand"
    inputs: tuple           # one net, or a NAND's two with the first on the series device at vss
    output: str
    fingers: int = 1        # an inverter's fingers in parallel; a NAND has one a device


@dataclass(frozen=True)
class Finger:
    gate: str
    n_drain: str
    n_source: str
    p_drain: str
    p_source: str


@dataclass(frozen=True)
class Island:
    stage: Stage
    fingers: tuple          # Finger, left to right
    n_stripes: tuple        # net of every NMOS stripe, left to right
    p_stripes: tuple


@dataclass(frozen=True)
class StageRowsParams:
    name: str
    stages: tuple           # Stage, left to right
    ports: tuple            # nets that leave the cell; vdd and vss are the rows' ties
    wn: float               # NMOS finger width, um
    wp: float               # PMOS finger width, um
    l: float                # one length for every finger, um

    def __post_init__(self):
        for field, value, model in (("wn", self.wn, NMOS), ("wp", self.wp, PMOS)):
            mos_array.check_length(field, value, kit.device(model).w_min)
        mos_array.check_length("l", self.l, max(kit.device(NMOS).l_min, kit.device(PMOS).l_min))
        if nm(self.l) < LEAST_LENGTH:
            raise ValueError(f"l: {self.l} um is below {LEAST_LENGTH / 1000:g} um, the least at which a gate's "
                             f"Metal2 vertical keeps its space from the drain's beside it")
        for field, value, model in (("wn", self.wn, NMOS), ("wp", self.wp, PMOS)):
            limit = mos_array.width_limit(model, 1)
            if nm(value) > limit:
                raise ValueError(f"{field}: {value} um is above {limit / 1000:g} um, beyond which the middle of a "
                                 f"finger lies more than {kit.RULES[mos_array.latchup_rule(model)] / 1000:g} um "
                                 f"from both tie rows (latch-up rule {mos_array.latchup_rule(model)})")
        if not self.stages:
            raise ValueError("stages: no stage to draw")
        if VDD not in self.ports or VSS not in self.ports:
            raise ValueError(f"ports: {list(self.ports)} must hold {VDD} and {VSS}, the rows' ties")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"ports: {list(self.ports)} name a net twice")

        names, drivers = set(), {}
        for stage in self.stages:
            if stage.name in names:
                raise ValueError(f"{stage.name}: two stages of this name")
            names.add(stage.name)
            if stage.kind not in KINDS:
                raise ValueError(f"{stage.name}: kind {stage.kind!r} is neither 'inverter' nor 'nand'")
            wanted = 1 if stage.kind == "inverter" else 2
            if len(stage.inputs) != wanted:
                raise ValueError(f"{stage.name}: a {stage.kind} takes {wanted} input(s), not {list(stage.inputs)}")
            mos_array.check_count(f"{stage.name}: fingers", stage.fingers, 1)
            if stage.kind == "nand" and stage.fingers != 1:
                raise ValueError(f"{stage.name}: a nand is drawn with one finger a device")
            for net in (*stage.inputs, stage.output):
                if net in (VDD, VSS):
                    raise ValueError(f"{stage.name}: {net} is a supply, and a stage's inputs and output are signals")
            if stage.output in drivers:
                raise ValueError(f"{stage.name}: output {stage.output} is driven by {drivers[stage.output]} too")
            drivers[stage.output] = stage.name

        inputs = {net for stage in self.stages for net in stage.inputs}
        for stage in self.stages:
            for net in stage.inputs:
                if net not in drivers and net not in self.ports:
                    raise ValueError(f"{stage.name}: input {net} is driven by no stage and is no port")
            if stage.output not in inputs and stage.output not in self.ports:
                raise ValueError(f"{stage.name}: output {stage.output} drives no stage and is no port")
        signals = set(drivers) | inputs
        stray = [port for port in self.ports if port not in (VDD, VSS) and port not in signals]
        if stray:
            raise ValueError(f"ports: {stray} touch no stage")
        inner = {f"{stage.name}_x" for stage in self.stages if stage.kind == "nand"}
        if inner & signals:
            raise ValueError(f"nets {sorted(inner & signals)} are the inner nets of nand stages")


def island(stage):
    """A stage's fingers and stripes, supply on the left of every inverter finger pair."""
    if stage.kind == "nand":
        first, second = stage.inputs
        inner = f"{stage.name}_x"
        fingers = (Finger(first, inner, VSS, stage.output, VDD), Finger(second, stage.output, inner, stage.output, VDD))
        return Island(stage, fingers, (VSS, inner, stage.output), (VDD, stage.output, VDD))
    (gate,) = stage.inputs
    fingers = tuple(Finger(gate, stage.output, VSS, stage.output, VDD) for _ in range(stage.fingers))
    n_stripes = tuple(VSS if index % 2 == 0 else stage.output for index in range(stage.fingers + 1))
    p_stripes = tuple(VDD if net == VSS else net for net in n_stripes)
    return Island(stage, fingers, n_stripes, p_stripes)


def netlist(params, islands):
    """One device a finger, named after its stage, NMOS on vss and PMOS on vdd."""
    w_n, w_p, length = nm(params.wn), nm(params.wp), nm(params.l)
    instances = []
    for part in islands:
        for index, finger in enumerate(part.fingers, 1):
            suffix = f"{part.stage.name}_{index}" if len(part.fingers) > 1 else part.stage.name
            instances.append(views.mos(f"mn_{suffix}", NMOS, finger.n_drain, finger.gate, finger.n_source, VSS,
                                       w_n, length))
            instances.append(views.mos(f"mp_{suffix}", PMOS, finger.p_drain, finger.gate, finger.p_source, VDD,
                                       w_p, length))
    return instances


def bridge_levels(spans):
    """A Metal3 level for each net's span, the fewest levels in which no two spans on one level come close."""
    levels, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for level, end in enumerate(ends):
            if left - end >= BRIDGE_END_GAP:
                levels[net] = level
                ends[level] = right
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels


def stage_rows(params, generator=GENERATOR):
    """The stages as one cell: NMOS below, PMOS above, each row between tie rows of its own.

    A stage is one diffusion island in each row, and its fingers take the same columns in
    both, so one Metal2 vertical joins each column's two gate contacts and one joins each
    drain stripe to its net's Metal3 bridge between the rows. The supply stripes run down
    to the substrate tie row or up to the n-well tie row on Metal1.
    """
    islands = [island(stage) for stage in params.stages]
    w_n, w_p, length = nm(params.wn), nm(params.wp), nm(params.l)
    pitch = length + STRIPE

    # stripe and gate x of every island, the first stripe at 0
    stripe_x, gate_x = [], []
    x = 0
    for index, part in enumerate(islands):
        if index:
            x += GAP_PITCH
        stripe_x.append([x + number * pitch for number in range(len(part.n_stripes))])
        gate_x.append([x + number * pitch + pitch // 2 for number in range(len(part.fingers))])
        x += len(part.fingers) * pitch
    span = x
    tie_left = -STRIPE_HALF - TIE_GAP - TIE_HEIGHT
    tie_right = span + STRIPE_HALF + TIE_GAP + TIE_HEIGHT

    # each signal net's verticals, and its span along the bridges
    verticals = {}          # net -> x of every vertical
    for part, stripes, gates in zip(islands, stripe_x, gate_x):
        for nets in (part.n_stripes, part.p_stripes):
            for net, position in zip(nets, stripes):
                if net == part.stage.output:
                    verticals.setdefault(net, []).append(position)
        for finger, position in zip(part.fingers, gates):
            verticals.setdefault(finger.gate, []).append(position)
    driven = {stage.output for stage in params.stages}
    spans = {}
    for net, xs in verticals.items():
        left, right = min(xs), max(xs)
        if net in params.ports:
            # an output leaves on the right, an input comes in on the left
            left, right = (left, tie_right) if net in driven else (tie_left, right)
        spans[net] = (left, right)
    levels = bridge_levels(spans)

    # rows bottom to top
    bottom_tie = 0
    n_bottom = bottom_tie + TIE_HEIGHT + TIE_BELOW
    n_top = n_bottom + w_n
    n_contact = n_top + HEAD_CONTACT
    n_via = n_contact + kit.RULES["Cnt.a"] // 2
    n_tie = n_top + HEAD_TIE_GAP
    first_level = n_via + BRIDGE_CLEARANCE
    last_level = first_level + (max(levels.values()) if levels else 0) * BRIDGE_PITCH
    p_via_least = last_level + BRIDGE_CLEARANCE
    p_tie = n_tie + TIE_HEIGHT + WELL_GAP
    p_bottom = p_tie + TIE_HEIGHT + HEAD_TIE_GAP
    p_contact = p_bottom - HEAD_CONTACT - kit.RULES["Cnt.a"]
    p_via = p_contact + kit.RULES["Cnt.a"] // 2
    if p_via < p_via_least:
        # more levels than the gap holds: the PMOS row moves up
        shift = -(-(p_via_least - p_via) // draw.GRID) * draw.GRID
        p_tie, p_bottom, p_contact, p_via = p_tie + shift, p_bottom + shift, p_contact + shift, p_via + shift
    p_top = p_bottom + w_p
    top_tie = p_top + TIE_BELOW
    level_y = {net: first_level + level * BRIDGE_PITCH for net, level in levels.items()}

    plan = Floorplan(params.name)
    top = plan.top
    cells = {}

    def finger_cell(model, width):
        if model not in cells:
            cells[model] = kit.mos_pcell(plan.layout, model, width, length)
        return cells[model]

    contact = kit.RULES["Cnt.a"]
    for part, stripes, gates in zip(islands, stripe_x, gate_x):
        for model, bottom, width, nets in ((NMOS, n_bottom, w_n, part.n_stripes), (PMOS, p_bottom, w_p,
                                                                                      part.p_stripes)):
            cell = finger_cell(model, width)
            for position in stripes[:-1]:
                origin = db.Point(position - STRIPE_HALF, bottom)
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin)))

            # supply stripes to their own tie row, drain stripes up or down to their bridge
            for net, position in zip(nets, stripes):
                if net in (VDD, VSS):
                    if model == NMOS:
                        box = db.Box(position - contact // 2, bottom_tie + TIE_HEIGHT // 2, position + contact // 2,
                                     bottom + 10)
                    else:
                        box = db.Box(position - contact // 2, bottom + width - 10, position + contact // 2,
                                     top_tie + TIE_HEIGHT // 2)
                    plan.add(net, "Metal1", box)
                elif net == part.stage.output:
                    stripe_y = bottom + width // 2
                    plan.via(net, "Metal1", "Metal2", (position, stripe_y))
                    plan.wire(net, "Metal2", (position, stripe_y), (position, level_y[net]), VERTICAL)
                    plan.via(net, "Metal2", "Metal3", (position, level_y[net]))
                elif width < mos_array.STRIPE_LEAST:
                    # a NAND's inner stripe has its own Metal1 alone, short of M1.d at narrow widths
                    middle = bottom + width // 2
                    plan.add(net, "Metal1", db.Box(position - contact // 2, middle - mos_array.STRIPE_LEAST // 2,
                                                   position + contact // 2, middle + mos_array.STRIPE_LEAST // 2))

        # gates: poly up from the NMOS finger and down from the PMOS finger to a contact each,
        # joined by a Metal2 vertical
        for finger, position in zip(part.fingers, gates):
            half = length // 2
            draw.box(top, "GatPoly", position - half, n_top, position + half,
                     n_contact + contact + kit.RULES["Cnt.d"])
            draw.box(top, "GatPoly", position - half, p_contact - kit.RULES["Cnt.d"], position + half, p_bottom)
            for contact_y in (n_contact, p_contact):
                draw.box(top, "Cont", position - contact // 2, contact_y, position + contact // 2, contact_y + contact)
            net = finger.gate
            plan.via(net, "Metal1", "Metal2", (position, n_via))
            plan.via(net, "Metal1", "Metal2", (position, p_via))
            plan.wire(net, "Metal2", (position, n_via), (position, p_via), VERTICAL)
            plan.via(net, "Metal2", "Metal3", (position, level_y[net]))

    # bridges, and the ports' ends at the cell's sides
    ports = []
    for net, (left, right) in spans.items():
        plan.wire(net, "Metal3", (left, level_y[net]), (right, level_y[net]), BRIDGE)
        if net in params.ports:
            end = right if net in driven else left
            box = db.Box(end - BRIDGE // 2, level_y[net] - BRIDGE // 2, end + BRIDGE // 2, level_y[net] + BRIDGE // 2)
            ports.append(plan.label(net, "Metal3", box))

    # tie rows and columns of each row, wells around both
    columns = ((tie_left, tie_left + TIE_HEIGHT), (tie_right - TIE_HEIGHT, tie_right))
    for well, low, high in (("psub", bottom_tie, n_tie), ("nwell", p_tie, top_tie)):
        for column_x0, column_x1 in columns:
            mos_array.tie(top, well, column_x0, low, column_x1, high + TIE_HEIGHT)
        for tie_y in (low, high):
            mos_array.tie(top, well, tie_left, tie_y, tie_right, tie_y + TIE_HEIGHT,
                          contacts_x=(columns[0][1] + kit.RULES["Cnt.b"], columns[1][0] - kit.RULES["Cnt.b"]))
    draw.box(top, "ThickGateOx", tie_left - WELL_MARGIN, bottom_tie - WELL_MARGIN, tie_right + WELL_MARGIN,
             top_tie + TIE_HEIGHT + WELL_MARGIN)
    draw.box(top, "NWell", tie_left - WELL_MARGIN, p_tie - WELL_MARGIN, tie_right + WELL_MARGIN,
             top_tie + TIE_HEIGHT + WELL_MARGIN)
    for net, tie_y in ((VSS, bottom_tie), (VDD, top_tie)):
        ports.append(plan.label(net, "Metal1", db.Box(tie_left, tie_y, tie_right, tie_y + TIE_HEIGHT)))

    _layout, _top, ports = plan.finish(params.name, ports, params.ports)
    inputs = {net for stage in params.stages for net in stage.inputs}
    pins = [(port, "top" if port == VDD else "bottom" if port == VSS else "left" if port in inputs else "right")
            for port in params.ports]
    instances = netlist(params, islands)
    return views.drawn_cell(params.name, plan.layout, top, ports, instances, pins, generator)
