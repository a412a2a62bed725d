"""LNA sizing from the noise equation, the gain-bandwidth relation and the gm/ID tables.

The differential half circuit is the input PMOS (gm1) feeding its cascode, an NMOS load
(gm5, ro5) and the sense resistor R to the virtual ground of the sense node, with half the
differential load and the drain capacitances on the output. We size it at the nominal bias,
before the monitor trims it, and check the supply row at the highest trim code.
"""

import math
from dataclasses import dataclass, field

from ..primitives.resistor_array import ResistorArrayParams
from . import gmid
from .gmid import table_source
from .limits import Limits, SizingError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Bias plan
VICM = 1.2
VOCM = 1.2
TAIL_NOMINAL = 1.0e-3           # A, middle trim code
TRIM_STEP = 10e-6               # A, the highest trim code rounded up to this
TAIL_RATIO = 20                 # PMOS tail mirror 1:20
IBIAS = 20e-6
CASCODE_BIAS = 52.5e-6          # A, the diodes that set the cascode gates, and the ibias mirror feeding one
CMFB = 50e-6                    # A, one unit of the tail mirror

# Devices
INPUT = dict(device="sg13_hv_pmos", l=0.5, unit=30.0, vds=0.6)
CASCODE = dict(device="sg13_hv_pmos", l=0.5, unit=30.0, vds=0.6)
LOAD = dict(device="sg13_hv_nmos", l=2.0, unit=10.0, vds=VOCM, gm_id=4.0)
ROWS = 4                        # rows of the input and cascode pairs
CASCODE_SHARE = 1 / 3           # cascode width over input width

# Sense resistor: two rppd units in series, 1 um wide
SENSE_W = 1.0
SENSE_UNITS = 2

# Output node besides the devices' drains: half the differential load and the wiring
LOAD_DIFFERENTIAL = 2e-12
WIRING = 0.1e-12

# Cc from the capacitor array
CC = 1.5e-12

# Rough area of the LNA from the pair cells drawn so far: 2.79 um2 per um of width a
# side for a pair of 30 um units, the other cells near 10 000 um2, and 30 % for rings,
# routing and spacing.
PAIR_AREA_PER_UM = 2.79
OTHER_AREA = 10000
ROUTING_SHARE = 1.3

# Input widths tried, in units of 30 um a side, each a multiple of the row count
INPUT_UNITS = (36, 52, 68, 84, 100, 116, 132, 148, 168, 184, 200)

TARGET_MARGIN_DB = 1.0
FLATNESS_START = 0.1e6
FLATNESS_STOP = 10e6
GAIN_FREQUENCY = 1e6
NOISE_FREQUENCY = 1e6


@dataclass(frozen=True)
class Spec:
    noise_1m: float         # nV/rtHz, at most
    gain: float             # dB, at least
    bandwidth: float        # MHz, at least
    supply: float           # mA, at most
    flatness: float         # dB, at most (stretch)
    area: float             # um2, at most
    corners: tuple          # (name, process, vdd, temp, res)


def read_spec(path):
    """The rows and corners the sizing needs, from the locked limits file."""
    limits = Limits(path)
    bound = limits.bound
    corners = limits.corners()
    if not corners:
        raise SizingError(f"{limits.path}: no corners")
    return Spec(bound("noise_1m", "max"), bound("gain", "min"), bound("bandwidth", "min"),
                bound("supply_current", "max"), bound("flatness", "max"), bound("area", "max"), tuple(corners))


@dataclass(frozen=True)
class Corner:
    """The half circuit at one corner."""
    name: str
    gm1: float
    gm3: float
    gm5: float
    gds1: float
    gds3: float
    gds5: float
    resistance: float
    capacitance: float
    gain_db: float
    bandwidth_mhz: float
    flatness_db: float
    noise_1m: float         # nV/rtHz, differential, input-referred
    noise_100k: float
    vsg1: float
    vsg3: float
    vgs5: float


@dataclass(frozen=True)
class Sizing:
    input_units: int        # per side
    input_unit_w: float
    input_l: float
    cascode_units: int
    cascode_unit_w: float
    cascode_l: float
    load_units: int
    load_unit_w: float
    load_l: float
    resistor: ResistorArrayParams
    cc: float
    tail_nominal: float
    tail_highest: float     # the least tail that holds gm1 at its typical value at every corner
    trim_corner: str        # the corner that sets it
    branch_currents: dict = field(default_factory=dict)
    corners: tuple = ()
    supply_ma: float = 0.0
    area_um2: float = 0.0

    @property
    def input_w(self):
        return self.input_units * self.input_unit_w

    def worst(self, figure, least=True):
        """The corner with the least (or greatest) value of a figure."""
        pick = min if least else max
        return pick(self.corners, key=lambda corner: getattr(corner, figure))


def flatness(bandwidth_hz, start=FLATNESS_START, stop=FLATNESS_STOP, reference=GAIN_FREQUENCY):
    """Largest deviation of a one-pole response from its gain at the reference, in dB."""
    def level(frequency):
        return -10 * math.log10(1 + (frequency / bandwidth_hz) ** 2)
    return max(abs(level(start) - level(reference)), abs(level(stop) - level(reference)))


def bandwidth_for_flatness(limit_db):
    """The one-pole bandwidth whose flatness from 100 kHz to 10 MHz equals the limit."""
    low, high = 1e6, 1e10
    for _step in range(200):
        middle = math.sqrt(low * high)
        if flatness(middle) > limit_db:
            low = middle
        else:
            high = middle
    return high


def sense_resistor(ohms):
    """Two rppd units in series of 1 um width that make about the given value at typical."""
    def unit(length):
        return ResistorArrayParams("res_lna_sense", w=SENSE_W, l=length, units=SENSE_UNITS,
                                   resistors=2).unit_resistance()
    per_um = unit(2.0) - unit(1.0)
    heads = unit(1.0) - per_um
    length = max(0.5, round((ohms / SENSE_UNITS - heads) / per_um, 2))
    return ResistorArrayParams("res_lna_sense", w=SENSE_W, l=length, units=SENSE_UNITS, resistors=2,
                               connection="series", dummies=1)


def _device(tables, spec, process, temp, current, width_um):
    table = tables(spec["device"], process, temp)
    point = table.at(spec["l"], spec["vds"], id_w=current / (width_um * 1e-6))
    return point


def half_circuit(tables, corner, input_w, cascode_w, load_w, resistor, tail):
    """Gain, bandwidth, flatness and noise of the half circuit at one corner."""
    name, process, _vdd, temp, res = corner
    current = tail / 2
    point1 = _device(tables, INPUT, process, temp, current, input_w)
    point3 = _device(tables, CASCODE, process, temp, current, cascode_w)
    point5 = _device(tables, LOAD, process, temp, current, load_w)
    gm1, gm3, gm5 = (point.gm_id * current for point in (point1, point3, point5))
    gds1, gds3, gds5 = (point.gds_id * current for point in (point1, point3, point5))

    # output conductance: R, the load, and the cascode over the input device
    r_sense = resistor.resistance("A", res, temp)
    g_cascode = gds3 * gds1 / (gm3 + gds3 + gds1)
    g_out = 1 / r_sense + gds5 + g_cascode
    # the share of the input device's current that the cascode passes up
    passed = (gm3 + gds3) / (gm3 + gds3 + gds1)
    gain_dc = gm1 * passed / g_out

    capacitance = 2 * LOAD_DIFFERENTIAL + WIRING
    capacitance += point3.cdd_w * cascode_w * 1e-6 + point5.cdd_w * load_w * 1e-6
    pole = g_out / (2 * math.pi * capacitance)
    gain = gain_dc / math.sqrt(1 + (GAIN_FREQUENCY / pole) ** 2)

    # input-referred noise of both halves, with the load and the resistor at the output
    kt4 = 4 * BOLTZMANN * (temp + KELVIN)
    def referred(sid_w_1, sid_w_5):
        output = sid_w_1 * input_w * 1e-6 * passed ** 2 + sid_w_5 * load_w * 1e-6 + kt4 / r_sense
        return math.sqrt(2 * output / (gm1 * passed) ** 2) * 1e9

    return Corner(
        name=name, gm1=gm1, gm3=gm3, gm5=gm5, gds1=gds1, gds3=gds3, gds5=gds5,
        resistance=r_sense, capacitance=capacitance,
        gain_db=20 * math.log10(gain), bandwidth_mhz=pole / 1e6, flatness_db=flatness(pole),
        noise_1m=referred(point1.sid_1m_w, point5.sid_1m_w),
        noise_100k=referred(point1.sid_100k_w, point5.sid_100k_w),
        vsg1=point1.vgs, vsg3=point3.vgs, vgs5=point5.vgs)


def area_estimate(input_w):
    pairs = PAIR_AREA_PER_UM * input_w * (1 + CASCODE_SHARE)
    return ROUTING_SHARE * (pairs + OTHER_AREA)


def supply_ma(tail):
    return (tail + tail / TAIL_RATIO + IBIAS + CASCODE_BIAS + CMFB) * 1e3


def _widths(units):
    cascode_units = max(ROWS, round(units * CASCODE_SHARE / ROWS) * ROWS)
    return units * INPUT["unit"], cascode_units * CASCODE["unit"], cascode_units


def _load_units(tables, spec):
    """Load units of 10 um at the target gm/ID, at typical and 27 C."""
    table = tables(LOAD["device"], "tt", 27)
    point = table.at(LOAD["l"], LOAD["vds"], gm_id=LOAD["gm_id"])
    width = TAIL_NOMINAL / 2 / point.id_w * 1e6
    return max(2, 2 * math.ceil(width / LOAD["unit"] / 2))


def evaluate(tables, spec, units, ohms, trim=None):
    """Every corner of the half circuit for one input width and one sense resistance.

    trim is the result of trim_tail for this width, worked out here when not given.
    """
    trim, trim_corner = trim or trim_tail(tables, spec, units)
    tail_highest = math.ceil(trim / TRIM_STEP - 1e-9) * TRIM_STEP
    input_w, cascode_w, cascode_units = _widths(units)
    load_units = _load_units(tables, spec)
    resistor = sense_resistor(ohms)
    corners = tuple(half_circuit(tables, corner, input_w, cascode_w, load_units * LOAD["unit"], resistor,
                                 TAIL_NOMINAL) for corner in spec.corners)
    return Sizing(
        input_units=units, input_unit_w=INPUT["unit"], input_l=INPUT["l"],
        cascode_units=cascode_units, cascode_unit_w=CASCODE["unit"], cascode_l=CASCODE["l"],
        load_units=load_units, load_unit_w=LOAD["unit"], load_l=LOAD["l"],
        resistor=resistor, cc=CC, tail_nominal=TAIL_NOMINAL, tail_highest=tail_highest, trim_corner=trim_corner,
        branch_currents={"tail": TAIL_NOMINAL, "tail reference": TAIL_NOMINAL / TAIL_RATIO, "ibias": IBIAS,
                         "cascode bias": CASCODE_BIAS, "cmfb": CMFB},
        corners=corners, supply_ma=supply_ma(tail_highest), area_um2=area_estimate(input_w))


def margins(spec, sizing):
    """Margin of each binding row at its worst corner: positive is met."""
    gain = sizing.worst("gain_db")
    bandwidth = sizing.worst("bandwidth_mhz")
    noise = sizing.worst("noise_1m", least=False)
    return {
        "gain": (gain.gain_db - spec.gain, gain.name),
        "bandwidth": (20 * math.log10(bandwidth.bandwidth_mhz / spec.bandwidth), bandwidth.name),
        "noise_1m": (20 * math.log10(spec.noise_1m / noise.noise_1m), noise.name),
        "supply_current": (spec.supply - sizing.supply_ma, "highest trim code"),
        "area": (spec.area - sizing.area_um2, "estimate"),
    }


def _balanced_resistance(tables, spec, units, bandwidth=None):
    """The sense resistance where the gain and bandwidth margins are equal, both in dB.

    With a bandwidth given, the resistance that just reaches it at the worst corner.
    """
    trim = trim_tail(tables, spec, units)
    low, high = 200.0, 20000.0
    for _step in range(40):
        middle = math.sqrt(low * high)
        sizing = evaluate(tables, spec, units, middle, trim)
        found = margins(spec, sizing)
        if bandwidth is None:
            more_gain = found["gain"][0] < found["bandwidth"][0]
        else:
            more_gain = sizing.worst("bandwidth_mhz").bandwidth_mhz > bandwidth
        if more_gain:
            low = middle
        else:
            high = middle
    return low


def trim_tail(tables, spec, units):
    """The tail current that brings gm1 back to its typical value at every corner, and where.

    The monitor raises the tail at the slow, hot corners, and the highest trim code must
    reach this, within the supply row.
    """
    input_w = _widths(units)[0]

    def gm1(corner, tail):
        _name, process, _vdd, temp, _res = corner
        return _device(tables, INPUT, process, temp, tail / 2, input_w).gm_id * tail / 2

    typical = next(corner for corner in spec.corners if corner[1] == "tt")
    target = gm1(typical, TAIL_NOMINAL)
    needed = []
    for corner in spec.corners:
        low, high = TAIL_NOMINAL / 2, TAIL_NOMINAL * 3
        if gm1(corner, low) >= target:
            needed.append((low, corner[0]))
            continue
        for _step in range(50):
            middle = (low + high) / 2
            if gm1(corner, middle) < target:
                low = middle
            else:
                high = middle
        needed.append((high, corner[0]))
    return max(needed)


def size(spec, tables, units_tried=INPUT_UNITS, record=True):
    """The narrowest input pair whose balanced gain and bandwidth margins reach the target,
    with noise, area and the supply at the highest trim code inside their rows.

    Returns the sizing and the record of every width tried, with its margins; without
    record, the widths after the chosen one are not tried.
    """
    tried = []
    chosen = None
    for units in units_tried:
        sizing = evaluate(tables, spec, units, _balanced_resistance(tables, spec, units))
        found = margins(spec, sizing)
        tried.append((sizing, found))
        inside = all(found[row][0] >= 0 for row in ("area", "supply_current", "noise_1m"))
        if chosen is None and inside and min(found["gain"][0], found["bandwidth"][0]) >= TARGET_MARGIN_DB:
            chosen = sizing
            if not record:
                break
    if chosen is None:
        raise SizingError("no input width tried reaches the target margin on gain and bandwidth")
    return chosen, tried


def flatness_attempts(spec, tables, units_tried=INPUT_UNITS, count=3):
    """The flatness row at the widest pairs within the area limit.

    Each attempt sets R so that the worst corner just reaches the bandwidth the row needs,
    and records the gain that is left.
    """
    needed = bandwidth_for_flatness(spec.flatness) / 1e6
    within = [units for units in units_tried if area_estimate(_widths(units)[0]) <= spec.area]
    attempts = []
    for units in within[-count:]:
        ohms = _balanced_resistance(tables, spec, units, bandwidth=needed)
        sizing = evaluate(tables, spec, units, ohms)
        attempts.append((sizing, needed))
    return attempts


def parameter_set(sizing):
    """The LNA's parameter set in TOML, as blocks/lna/params.toml holds it."""
    resistor = sizing.resistor
    currents = sizing.branch_currents
    lines = [
        "# written by luzprim.sizing.lna (make sizing) from the specification and the gm/ID tables; do not edit",
        "",
        "[input]",
        f'device = "{INPUT["device"]}"', f"unit_w = {sizing.input_unit_w}", f"l = {sizing.input_l}",
        f"units = {sizing.input_units}", f"rows = {ROWS}",
        "",
        "[cascode]",
        f'device = "{CASCODE["device"]}"', f"unit_w = {sizing.cascode_unit_w}", f"l = {sizing.cascode_l}",
        f"units = {sizing.cascode_units}", f"rows = {ROWS}",
        "",
        "[load]",
        f'device = "{LOAD["device"]}"', f"unit_w = {sizing.load_unit_w}", f"l = {sizing.load_l}",
        f"units = {sizing.load_units}", "rows = 2",
        "",
        "[sense]",
        f"w = {resistor.w}", f"l = {resistor.l}", f"units = {resistor.units}",
        "",
        "# branch currents in A at the middle trim code, and the tail at the highest",
        "[currents]",
    ]
    lines += [f"{name.replace(' ', '_')} = {value:.6g}" for name, value in currents.items()]
    lines.append(f"tail_highest = {sizing.tail_highest:.6g}")
    return "\n".join(lines) + "\n"
