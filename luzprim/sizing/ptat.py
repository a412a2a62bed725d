"""PTAT core sizing from the weak-inversion relation and the gm/ID tables.

The core is a beta multiplier: a narrow NMOS diode and a K times wider NMOS whose
source sits on R, with a PMOS mirror forcing equal currents, so I·R is the difference
of their gate-source voltages. The wide device's body is on vss, so its threshold
rises with the drop across R by n - 1 times that drop, and I·R = ΔVGS / n, where ΔVGS
is read from the tables at each device's own current density and n from the peak gm/ID
of the same table. Deep in weak inversion this is UT·ln K.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..primitives.resistor_array import ResistorArrayParams
from . import gmid
from .gmid import table_source
from .limits import Limits, SizingError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

K = 8
# One row each for the pair and the mirror fit the laid-out block into its 10 000 um2. With
# two rows each and L = 4 um the five cells alone take 10 326 um2.
PAIR = dict(device="sg13_hv_nmos", l=2.0, vds=0.6, gm_id=21.5, ref=4, rows=1)
# The PMOS mirror runs in strong inversion. Its reference feeds the wide device, and its groups
# feed the narrow diode, iout and vptat. Its ratio errors set most of the mismatch, and in strong
# inversion they fall as 1/L, so L is the longest that the area row leaves room for (2 um gave a
# predicted 1.51 %). W is the 5.6 um that three groups' tracks need, rounded up.
MIRROR = dict(device="sg13_hv_pmos", unit_w=6.0, l=3.0, l_cascode=1.0, vds=0.6, ref=2, core=2, rows=1)
OUTPUT_RATIO = 4                # iout over the core current
VPTAT_RATIO = 2                 # vptat branch over the core current
RESISTOR = dict(w=1.0, core_units=2)
VPTAT_TARGET = 1.0              # V at 27 C, a third of the lowest supply
VPTAT_HEADROOM = 1.2            # V, the PMOS copy and its cascode above vptat
# the bias branches in core currents, the pcas diode (1/2) and the ncas diodes (1/16), and
# the start-up pull-up, which is a fixed current rather than a share
BIAS_SHARE = 0.5 + 1 / 16
PULLUP = 1.6e-6                 # A at 3.6 V and -20 C, fast MOS

# The kit's mismatch library (sg13g2_moshv_mismatch.lib): threshold in V um, mobility factor in
# um, and the length and width of each instance, 3 nm whatever its size
MISMATCH_VT = {"sg13_hv_nmos": 7e-3, "sg13_hv_pmos": 4.5e-3}
MISMATCH_MOBILITY = {"sg13_hv_nmos": 5e-3, "sg13_hv_pmos": 4e-3}
MISMATCH_EDGE = 3e-3
# rppd (resistors_mod_mismatch.lib): the sheet's relative sigma over the square root of the
# body's area, and the width's and the length's sigma in um. The width term falls with the square
# root of the length and the length term with that of the width, as single units show in ngspice.
MISMATCH_RSH = 0.015
MISMATCH_RW = 0.01
MISMATCH_RL = 0.01

TEMPS = (-20, 27, 85)
NOMINAL_TEMP = 27


@dataclass(frozen=True)
class Spec:
    current: tuple          # iout in uA at 27 C, (min, max)
    slope: tuple            # ppm/K, (min, max)
    linearity: float        # %, at most
    supply: float           # uA, at most
    supply_vdd: float       # V, where the supply row holds
    mismatch: float         # sigma over mean, at most
    corners: tuple          # (name, process, vdd, temp, res)
    mismatch_samples: int = 40


def read_spec(path):
    """The rows and corners the sizing needs, from the locked limits file."""
    limits = Limits(path)
    bound = limits.bound
    try:
        supply_vdd = float(limits.rows["supply_current"]["at"]["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{limits.path}: row supply_current has no supply in its at") from error
    corners = limits.corners()
    if not any(corner[1] == "tt" for corner in corners):
        raise SizingError(f"{limits.path}: no typical corner")
    return Spec((bound("output_current", "min"), bound("output_current", "max")),
                (bound("slope", "min"), bound("slope", "max")), bound("linearity", "max"),
                bound("supply_current", "max"), supply_vdd, bound("mismatch", "max"), tuple(corners),
                int(bound("mismatch", "samples")))


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def slope_factor(table):
    """n from the peak gm/ID of the pair's curve, which lies in weak inversion."""
    curve = table.curves.get((PAIR["l"], PAIR["vds"]))
    if curve is None:
        raise SizingError(f"{table.path}: no curve at l {PAIR['l']:g} um, vds {PAIR['vds']:g} V")
    return 1 / (thermal_voltage(table.temp) * float(curve.columns["gm_id"].max()))


def core_drop(table, current, narrow_w, n):
    """The drop across R at a core current, in V: ΔVGS of the pair over n."""
    narrow = table.at(PAIR["l"], PAIR["vds"], id_w=current / (narrow_w * 1e-6))
    wide = table.at(PAIR["l"], PAIR["vds"], id_w=current / (K * narrow_w * 1e-6))
    return (narrow.vgs - wide.vgs) / n


def core_current(table, narrow_w, ohms, n):
    """The core current where I·R meets the pair's drop, by bisection."""
    low, high = 0.05e-6, 50e-6
    for _step in range(60):
        middle = math.sqrt(low * high)
        if middle * ohms < core_drop(table, middle, narrow_w, n):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass(frozen=True)
class Corner:
    name: str
    current: float          # core current at 27 C, A
    iout_ua: float
    supply_ua: float        # at the supply row's vdd and the corner's own temperature


@dataclass(frozen=True)
class Sizing:
    current: float          # core current at typical and 27 C, A
    drop: float             # V across R there
    slope_factor: float
    gm_id: float            # of the narrow device
    pair_unit_w: float
    resistor: ResistorArrayParams       # one resistor of the core's unit count
    vptat_units: int
    iout_ua: float
    vptat: dict             # V at each table temperature, typical
    slope_ppm: float
    linearity_pct: float
    hand_slope_ppm: float   # 1/T at 27 C
    mismatch: float         # sigma over mean, estimated
    shares: dict = field(default_factory=dict)      # sigma over mean of each group alone
    corners: tuple = field(default_factory=tuple)

    @property
    def narrow_w(self):
        return self.pair_unit_w * PAIR["ref"]

    @property
    def core_units(self):
        return RESISTOR["core_units"]

    def worst(self, figure, least=True):
        pick = min if least else max
        return pick(self.corners, key=lambda corner: getattr(corner, figure))


def unit_length(ohms):
    """The rppd unit length, on the 10 nm grid, that puts the core resistor nearest to ohms.

    A unit is linear in its length, the body's squares plus the two heads.
    """
    def unit(l):
        return ResistorArrayParams("ptat_core", w=RESISTOR["w"], l=l, units=1, resistors=1).unit_resistance()

    per_um = unit(2.0) - unit(1.0)
    heads = unit(1.0) - per_um
    return round((ohms / RESISTOR["core_units"] - heads) / per_um, 2)


def pair_width(table, current):
    """Unit width of the narrow device at the pair's gm/ID, rounded up to whole um."""
    point = table.at(PAIR["l"], PAIR["vds"], gm_id=PAIR["gm_id"])
    width = current / point.id_w * 1e6
    return float(math.ceil(width / PAIR["ref"]))


def line_fit(temps, values):
    """Slope over the value at 27 C in ppm/K, and the largest deviation in % of that value."""
    count = len(temps)
    mean_t, mean_v = sum(temps) / count, sum(values) / count
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, values)) / sum((t - mean_t) ** 2 for t in temps)
    nominal = mean_v + slope * (NOMINAL_TEMP - mean_t)
    deviation = max(abs(v - (mean_v + slope * (t - mean_t))) for t, v in zip(temps, values))
    return 1e6 * slope / nominal, 100 * deviation / nominal


def unit_current_factor(device, w, l):
    """Relative sigma of one unit's current factor: mobility, length and width."""
    mobility = MISMATCH_MOBILITY[device] / math.sqrt(w * l)
    return math.sqrt(mobility ** 2 + (MISMATCH_EDGE / l) ** 2 + (MISMATCH_EDGE / w) ** 2)


def unit_mismatch(resistor):
    """Relative sigma of one rppd unit of the resistor."""
    w, l = resistor.w, resistor.l
    return math.sqrt(MISMATCH_RSH ** 2 / (w * l) + (MISMATCH_RW / w) ** 2 / l + (MISMATCH_RL / l) ** 2 / w)


def loop_gain(drop, n, gm_id_narrow, gm_id_wide):
    """The loop's divisor in V, which turns a gate voltage error of the pair into a relative current error.

    The narrow device's gate voltage equals n I R plus the wide device's gate-source voltage at
    zero body bias, so a small change of the core current moves both sides, and the divisor is
    n I R + 1/(gm/ID) of the wide device - 1/(gm/ID) of the narrow one.
    """
    return n * drop + 1 / gm_id_wide - 1 / gm_id_narrow


def mismatch_shares(tables, current, drop, narrow_w, resistor):
    """sigma/mean of iout from each group alone: the pair, the mirror's reference, core and iout
    groups, and the core resistor.

    The reference unit's error reaches iout twice, through the iout group's ratio and through the
    core group's, which moves the loop, so it is counted with both weights at once.
    """
    nmos = tables(PAIR["device"], "tt", NOMINAL_TEMP)
    n = slope_factor(nmos)
    narrow = nmos.at(PAIR["l"], PAIR["vds"], id_w=current / (narrow_w * 1e-6)).gm_id
    wide = nmos.at(PAIR["l"], PAIR["vds"], id_w=current / (K * narrow_w * 1e-6)).gm_id
    divisor = loop_gain(drop, n, narrow, wide)

    unit_w = narrow_w / PAIR["ref"]
    threshold = MISMATCH_VT[PAIR["device"]] / math.sqrt(unit_w * PAIR["l"])
    factor = unit_current_factor(PAIR["device"], unit_w, PAIR["l"])
    pair = math.sqrt((threshold ** 2 + (factor / narrow) ** 2) / PAIR["ref"]
                     + (threshold ** 2 + (factor / wide) ** 2) / (K * PAIR["ref"]))

    pmos = tables(MIRROR["device"], "tt", NOMINAL_TEMP)
    w, l = MIRROR["unit_w"], MIRROR["l"]
    gm_id = pmos.at(l, MIRROR["vds"], id_w=current / MIRROR["ref"] / (w * 1e-6)).gm_id
    unit = math.hypot(gm_id * MISMATCH_VT[MIRROR["device"]] / math.sqrt(w * l),
                      unit_current_factor(MIRROR["device"], w, l))
    # the core group's ratio error moves the core current by this much
    core = 1 / (narrow * divisor)

    return {
        "pair": pair / divisor,
        "mirror_reference": (1 + core) * unit / math.sqrt(MIRROR["ref"]),
        "mirror_core": core * unit / math.sqrt(MIRROR["core"]),
        "mirror_iout": unit / math.sqrt(OUTPUT_RATIO * MIRROR["ref"]),
        "core_resistor": n * drop / divisor * unit_mismatch(resistor) / math.sqrt(resistor.units),
    }


def root_sum_square(shares):
    return math.sqrt(sum(share ** 2 for share in shares.values()))


def size(spec, tables):
    """The core current, the pair, R and the vptat resistor from the specification.

    The first pass aims iout at the middle of its row at typical. The corners spread
    unevenly about typical, so the second pass moves the target until the lowest and the
    highest corner lie equally far inside the row.
    """
    middle = (spec.current[0] + spec.current[1]) / 2
    first = evaluate(spec, tables, middle)
    low, high = first.worst("iout_ua").iout_ua, first.worst("iout_ua", least=False).iout_ua
    # scale the target so the corners' spread sits in the middle of the row
    sizing = evaluate(spec, tables, middle * (spec.current[0] + spec.current[1]) / (low + high))
    check(spec, sizing)
    return sizing


def evaluate(spec, tables, iout_ua):
    """The sizing for a target iout at typical and 27 C, in uA."""
    typical = tables(PAIR["device"], "tt", NOMINAL_TEMP)
    n = slope_factor(typical)
    target = iout_ua * 1e-6 / OUTPUT_RATIO
    unit_w = pair_width(typical, target)
    narrow_w = unit_w * PAIR["ref"]
    l = unit_length(core_drop(typical, target, narrow_w, n) / target)
    resistor = ResistorArrayParams("ptat_core", w=RESISTOR["w"], l=l, units=RESISTOR["core_units"], resistors=1)
    ohms = resistor.resistance()
    current = core_current(typical, narrow_w, ohms, n)
    drop = current * ohms
    unit = resistor.unit_resistance()
    vptat_units = 2 * max(1, round(VPTAT_TARGET / (VPTAT_RATIO * current * unit) / 2))

    # vptat over temperature at typical, where the unit's temperature factor cancels in the ratio
    vptat = {}
    for temp in TEMPS:
        table = tables(PAIR["device"], "tt", temp)
        hot = resistor.resistance(temp=temp)
        vptat[temp] = VPTAT_RATIO * core_current(table, narrow_w, hot, slope_factor(table)) * hot / resistor.units \
            * vptat_units
    slope, linearity = line_fit(list(vptat), list(vptat.values()))

    corners = []
    for name, process, _vdd, temp, res in spec.corners:
        table = tables(PAIR["device"], process, NOMINAL_TEMP)
        nominal = core_current(table, narrow_w, resistor.resistance("A", res, NOMINAL_TEMP), slope_factor(table))
        table = tables(PAIR["device"], process, temp)
        own = core_current(table, narrow_w, resistor.resistance("A", res, temp), slope_factor(table))
        supply = own * (2 + OUTPUT_RATIO + VPTAT_RATIO + BIAS_SHARE) + PULLUP
        corners.append(Corner(name, nominal, nominal * OUTPUT_RATIO * 1e6, supply * 1e6))

    shares = mismatch_shares(tables, current, drop, narrow_w, resistor)
    return Sizing(current=current, drop=drop, slope_factor=n,
                  gm_id=typical.at(PAIR["l"], PAIR["vds"], id_w=current / (narrow_w * 1e-6)).gm_id,
                  pair_unit_w=unit_w, resistor=resistor, vptat_units=vptat_units,
                  iout_ua=current * OUTPUT_RATIO * 1e6, vptat=vptat, slope_ppm=slope, linearity_pct=linearity,
                  hand_slope_ppm=1e6 / (NOMINAL_TEMP + KELVIN), mismatch=root_sum_square(shares),
                  shares=shares, corners=tuple(corners))


def mismatch_with_margin(spec, sizing):
    """The estimate raised by three standard errors of a sigma taken over the row's samples.

    A sigma from N samples is known to about 1/sqrt(2 (N - 1)) of itself, 11 % for 40, so an
    estimate that meets the row only by that much would pass or fail by the luck of the draw.
    """
    return sizing.mismatch * (1 + 3 / math.sqrt(2 * (spec.mismatch_samples - 1)))


def check(spec, sizing):
    """Refuse a sizing whose predicted current, supply, mismatch with its margin or vptat misses its row.

    The slope and the linearity are predicted too but not held here. The tables put the
    slope about 6 % below ngspice on the schematic (the drop across R at -20 C comes out
    2 mV low), which is more than the rows leave, so the sign-off holds those two rows.
    """
    misses = []
    low, high = sizing.worst("iout_ua"), sizing.worst("iout_ua", least=False)
    if low.iout_ua < spec.current[0] or high.iout_ua > spec.current[1]:
        misses.append(f"iout at 27 C spans {low.iout_ua:.2f} uA ({low.name}) to {high.iout_ua:.2f} uA "
                      f"({high.name}), outside {spec.current[0]:g} to {spec.current[1]:g} uA")
    supply = sizing.worst("supply_ua", least=False)
    if supply.supply_ua > spec.supply:
        misses.append(f"supply {supply.supply_ua:.1f} uA ({supply.name}) above {spec.supply:g} uA")
    if mismatch_with_margin(spec, sizing) > spec.mismatch:
        misses.append(f"mismatch {100 * sizing.mismatch:.2f} %, {100 * mismatch_with_margin(spec, sizing):.2f} % "
                      f"three standard errors of a {spec.mismatch_samples}-sample sigma higher, above "
                      f"{100 * spec.mismatch:g} %")
    lowest = min(spec.corners, key=lambda corner: corner[2])[2]
    if max(sizing.vptat.values()) * 1.1 > lowest - VPTAT_HEADROOM:
        misses.append(f"vptat reaches {max(sizing.vptat.values()):.2f} V, within {VPTAT_HEADROOM:g} V and 10 % "
                      f"of the {lowest:g} V supply")
    if misses:
        raise SizingError("; ".join(misses))


def parameter_set(sizing):
    """The PTAT core's parameter set in TOML, as blocks/ptat/params.toml holds it."""
    resistor = sizing.resistor
    lines = [
        "# written by luzprim.sizing.ptat (make ptat-sizing) from the specification and the gm/ID tables; do not edit",
        "",
        "[core]",
        f"current = {sizing.current:.4g}",
        f"k = {K}",
        f"drop = {sizing.drop:.4g}",
        f"slope_factor = {sizing.slope_factor:.4g}",
        "",
        "[pair]",
        f'device = "{PAIR["device"]}"', f"unit_w = {sizing.pair_unit_w}", f"l = {PAIR['l']}",
        f"ref = {PAIR['ref']}", f"out = {PAIR['ref'] * K}", f"rows = {PAIR['rows']}",
        "",
        "[mirror]",
        f'device = "{MIRROR["device"]}"', f"unit_w = {MIRROR['unit_w']}", f"l = {MIRROR['l']}",
        f"l_cascode = {MIRROR['l_cascode']}", f"ref = {MIRROR['ref']}", f"core = {MIRROR['core']}",
        f"iout = {OUTPUT_RATIO * MIRROR['ref']}", f"vptat = {VPTAT_RATIO * MIRROR['ref']}", f"rows = {MIRROR['rows']}",
        "",
        "# rppd units of one size: the core resistor and the vptat resistor",
        "[resistor]",
        f"w = {resistor.w}", f"l = {resistor.l}", f"core_units = {resistor.units}",
        f"vptat_units = {sizing.vptat_units}",
        "",
        "# predicted at typical",
        "[predicted]",
        f"iout_ua = {sizing.iout_ua:.4g}",
        f"vptat_v = {sizing.vptat[NOMINAL_TEMP]:.4g}",
        f"slope_ppm = {sizing.slope_ppm:.4g}",
        f"linearity_pct = {sizing.linearity_pct:.3g}",
        f"mismatch_pct = {100 * sizing.mismatch:.3g}",
        f"supply_ua = {sizing.worst('supply_ua', least=False).supply_ua:.4g}",
        "",
        "# sigma/mean of iout in % with the mismatch of one group alone",
        "[predicted.mismatch_shares_pct]",
        *(f"{group} = {100 * share:.3g}" for group, share in sizing.shares.items()),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luzprim.sizing.ptat",
                                     description="size the PTAT core and write its parameter set")
    parser.add_argument("--limits", default="signoff/ptat.limits.toml")
    parser.add_argument("--tables", default="tables")
    parser.add_argument("--params", default="blocks/ptat/params.toml", help="the parameter set to write")
    arguments = parser.parse_args(argv)
    try:
        sized = size(read_spec(arguments.limits), table_source(arguments.tables))
        Path(arguments.params).write_text(parameter_set(sized))
    except (SizingError, gmid.TableError, OSError) as error:
        print(f"luzprim.sizing.ptat: {error}", file=sys.stderr)
        return 1
    print(arguments.params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
