import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from blocks.ptat import ptat as block
from luzprim import assembly, views
from luzprim.ngspice import SimulationError, run
from luzprim.sizing import gmid
from luzprim.sizing import ptat as sizing
from luzprim.xschem import netlist as xschem_netlist

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "views" / "ptat.spice"
PARAMS = ROOT / "blocks" / "ptat" / "params.toml"
LIMITS = ROOT / "signoff" / "ptat.limits.toml"
CONFIG = ROOT / "signoff" / "ptat.toml"
STANDIN = ROOT / "tests" / "cases" / "ptat_standin.spice"
BENCHES = ROOT / "benches" / "ptat"

CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
OPTIONS = tomllib.loads(CONFIG.read_text())["spice"]["options"]


@pytest.fixture(scope="module")
def spec():
    return sizing.read_spec(LIMITS)


@pytest.fixture(scope="module")
def tables():
    return sizing.table_source(ROOT / "tables")


@pytest.fixture(scope="module")
def sized(spec, tables):
    return sizing.size(spec, tables)


def subcircuits(text):
    found = {}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            lines = [line]
        elif lines:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[lines[0].split()[1]] = views.parse_subcircuit("\n".join(lines))
                lines = []
    return found


def header(corner, params=""):
    """Models, temperature, supply and the sign-off's options for one corner of the limits."""
    entry = CORNERS[corner]
    res = entry.get("res", "typ")
    return (f".lib cornerMOShv.lib mos_{entry['process']}\n.lib cornerRES.lib res_{res}\n"
            f".lib cornerCAP.lib cap_{entry.get('cap', 'typ')}\n.temp {entry['temp']}\n"
            f".param vdd={entry['vdd']} {params}\n.option {OPTIONS}\n")


def bench_deck(bench, library, folder, corner="tt", params=""):
    """A bench netlisted by xschem against the ptat symbol and netlist in library."""
    text = xschem_netlist(BENCHES / f"{bench}.sch", library, folder / "netlist")
    include = f".include {Path(library).resolve() / 'ptat.spice'}"
    assert include in text
    return f"* ptat {bench} bench at {corner}\n{header(corner, params)}{text}"


# the specification and the tables
def test_spec_rows_and_corners(spec):
    assert (spec.current, spec.slope, spec.linearity, spec.supply, spec.supply_vdd, spec.mismatch,
            spec.mismatch_samples) == ((16, 24), (3000, 3700), 1.0, 100, 3.6, 0.0167, 40)
    assert spec.corners[4] == ("fast_hot_low", "ff", 3.0, 85, "bcs")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_spec(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = slope")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_spec(path)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "mismatch"', 'name = "mismatch_typo"'))
    with pytest.raises(sizing.SizingError, match="row mismatch has no max"):
        sizing.read_spec(path)


def test_missing_tables_fail(spec, tmp_path):
    with pytest.raises(gmid.TableError):
        sizing.size(spec, sizing.table_source(tmp_path))


# the sizing
def test_params_match_the_sizing(sized):
    assert PARAMS.read_text() == sizing.parameter_set(sized), "run make ptat-sizing to write the parameter set again"


def test_corners_sit_in_the_middle_of_the_current_row(spec, sized):
    low, high = sized.worst("iout_ua").iout_ua, sized.worst("iout_ua", least=False).iout_ua
    assert low - spec.current[0] == pytest.approx(spec.current[1] - high, abs=0.05)


def test_drop_against_the_weak_inversion_relation(sized):
    # UT ln K is the deep weak-inversion drop with the body on vss. The narrow device's
    # moderate inversion adds to it, and n UT ln K would be the drop with the body on the source.
    ut_ln_k = sizing.thermal_voltage(27) * math.log(sizing.K)
    assert ut_ln_k < sized.drop < sized.slope_factor * ut_ln_k


def test_worst_corner_in_either_order(sized):
    corners = sized.corners
    for order in (corners, corners[::-1]):
        moved = dataclasses.replace(sized, corners=order)
        assert moved.worst("iout_ua").name == "fast_mos_slow_passives"
        assert moved.worst("iout_ua", least=False).name == "slow_mos_fast_passives"


@pytest.mark.parametrize("row, field, margin, match", [
    ("current", 1, -0.01, "iout at 27 C"),
    ("current", 0, 0.01, "iout at 27 C"),
    ("supply", None, -0.01, "supply"),
    ("mismatch", None, -1e-5, "mismatch"),
])
def test_check_refuses_just_past_each_limit(spec, sized, row, field, margin, match):
    def figure():
        if row == "current":
            pick = sized.worst("iout_ua", least=field == 0)
            return pick.iout_ua
        if row == "supply":
            return sized.worst("supply_ua", least=False).supply_ua
        return sizing.mismatch_with_margin(spec, sized)

    def limits(bound):
        if row == "current":
            current = list(spec.current)
            current[field] = bound
            return dataclasses.replace(spec, current=tuple(current))
        return dataclasses.replace(spec, **{row: bound})

    sizing.check(limits(figure() - margin), sized)
    with pytest.raises(sizing.SizingError, match=match):
        sizing.check(limits(figure() + margin), sized)


def test_mismatch_margin_of_forty_samples(spec, sized):
    # 1 + 3/sqrt(78): three standard errors of a 40-sample sigma
    assert sizing.mismatch_with_margin(spec, sized) == pytest.approx(1.3397 * sized.mismatch, rel=1e-4)


def test_check_refuses_the_mirror_at_two_micrometres(spec, tables, monkeypatch):
    # the first layout's mirror: 1.51 % estimated, 2.02 % with the margin
    monkeypatch.setitem(sizing.MIRROR, "l", 2.0)
    with pytest.raises(sizing.SizingError, match="three standard errors of a 40-sample sigma"):
        sizing.size(spec, tables)


def test_limits_without_samples_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("samples = 40\n", ""))
    with pytest.raises(sizing.SizingError, match="row mismatch has no samples"):
        sizing.read_spec(path)


def test_check_refuses_vptat_too_near_the_supply(spec, sized):
    top = max(sized.vptat.values())
    lowest = (top * 1.1 + sizing.VPTAT_HEADROOM) + 0.01
    high_corner = [(name, process, lowest, temp, res) for name, process, _vdd, temp, res in spec.corners]
    sizing.check(dataclasses.replace(spec, corners=tuple(high_corner)), sized)
    low_corner = [(name, process, lowest - 0.02, temp, res) for name, process, _vdd, temp, res in spec.corners]
    with pytest.raises(sizing.SizingError, match="vptat reaches"):
        sizing.check(dataclasses.replace(spec, corners=tuple(low_corner)), sized)


def test_unit_length_gives_the_asked_resistance():
    length = sizing.unit_length(12000.0)
    resistor = sizing.ResistorArrayParams("r", w=sizing.RESISTOR["w"], l=length, units=sizing.RESISTOR["core_units"],
                                          resistors=1)
    assert resistor.resistance() == pytest.approx(12000.0, abs=6)


def test_line_fit_of_a_known_line():
    temps = [-20, 27, 85]
    assert sizing.line_fit(temps, [1 + 0.003 * (t - 27) for t in temps]) == pytest.approx((3000, 0), abs=1e-6)


# the mismatch estimate
def test_loop_gain_in_deep_weak_inversion():
    # With both devices at gm/ID = 1/(n UT), the divisor is n I R and a ratio error of the core
    # group moves the core current by UT over the drop, the textbook weak-inversion result.
    n, drop, ut = 1.36, 0.06, sizing.thermal_voltage(27)
    divisor = sizing.loop_gain(drop, n, 1 / (n * ut), 1 / (n * ut))
    assert divisor == pytest.approx(n * drop)
    assert n * ut / divisor == pytest.approx(ut / drop)


def test_shares_add_up_to_the_estimate(sized):
    assert set(sized.shares) == {"pair", "mirror_reference", "mirror_core", "mirror_iout", "core_resistor"}
    assert sized.mismatch == pytest.approx(math.sqrt(sum(share ** 2 for share in sized.shares.values())))
    predicted = tomllib.loads(PARAMS.read_text())["predicted"]
    assert predicted["mismatch_shares_pct"]["pair"] == pytest.approx(100 * sized.shares["pair"], rel=1e-2)


def test_reference_counts_in_both_ratios(sized):
    # the reference's weight is the iout group's plus the core group's, per unit
    per_unit = {group: sized.shares[f"mirror_{group}"] * math.sqrt(sizing.MIRROR[key])
                for group, key in (("reference", "ref"), ("core", "core"))}
    iout = sized.shares["mirror_iout"] * math.sqrt(sizing.OUTPUT_RATIO * sizing.MIRROR["ref"])
    assert per_unit["reference"] == pytest.approx(iout + per_unit["core"])


def spread(lines, nodes, folder, name):
    """sigma over mean of the node voltages of a deck of many mismatched copies, with a fixed seed."""
    names = [f"copy{index}" for index in range(len(nodes))]
    control = "\n".join(f"let {name} = {node}\nprint {name}" for name, node in zip(names, nodes))
    deck = (f"* {name}\n.lib cornerMOShv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ_mismatch\n"
            f".option seed=7\n.temp 27\n" + "\n".join(lines) + f"\n.control\nop\n{control}\n.endc\n.end\n")
    values = np.array(list(run(deck, folder, name, names).values()))
    return values.std(ddof=1) / abs(values.mean())


COPIES = 300


def test_rppd_unit_against_ngspice(sized, tmp_path):
    resistor = sized.resistor
    lines = []
    for index in range(COPIES):
        lines += [f"Xr{index} n{index} 0 0 rppd w={resistor.w}u l={resistor.l}u", f"I{index} 0 n{index} 1u"]
    measured = spread(lines, [f"v(n{index})" for index in range(COPIES)], tmp_path, "rppd_units")
    print(f"rppd unit: {100 * measured:.3f} % in ngspice, {100 * sizing.unit_mismatch(resistor):.3f} % estimated")
    assert measured == pytest.approx(sizing.unit_mismatch(resistor), rel=0.10)


def test_mirror_unit_against_ngspice(sized, tables, tmp_path):
    # every unit at the reference's gate voltage, its current read across a 1 ohm sense resistor
    w, l = sizing.MIRROR["unit_w"], sizing.MIRROR["l"]
    pmos = tables(sizing.MIRROR["device"], "tt", 27)
    point = pmos.at(l, sizing.MIRROR["vds"], id_w=sized.current / sizing.MIRROR["ref"] / (w * 1e-6))
    lines = ["Vdd vdd 0 3.3", f"Vg g 0 {3.3 - abs(point.vgs):.4f}", "Vd d 0 2.7"]
    for index in range(COPIES):
        lines += [f"Xm{index} d{index} g s{index} vdd sg13_hv_pmos w={w}u l={l}u",
                  f"Rs{index} vdd s{index} 1", f"Rd{index} d{index} d 1"]
    measured = spread(lines, [f"v(vdd)-v(s{index})" for index in range(COPIES)], tmp_path, "mirror_units")
    estimated = math.hypot(point.gm_id * sizing.MISMATCH_VT[sizing.MIRROR["device"]] / math.sqrt(w * l),
                           sizing.unit_current_factor(sizing.MIRROR["device"], w, l))
    print(f"mirror unit: {100 * measured:.3f} % in ngspice, {100 * estimated:.3f} % estimated")
    assert measured == pytest.approx(estimated, rel=0.10)


# the netlist
def test_netlist_ports_and_devices():
    params = tomllib.loads(PARAMS.read_text())
    ports, instances = subcircuits(NETLIST.read_text())["ptat"]
    assert ports == list(block.PORTS)
    assert {instance.model for instance in instances} == {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}
    assert all(dict(instance.params).get("ng", "1") == "1" for instance in instances)
    narrow = [instance for instance in instances if instance.name.startswith("pair_MR")]
    wide = [instance for instance in instances if instance.name.startswith("pair_MO")]
    assert len(wide) == params["core"]["k"] * len(narrow) == params["pair"]["out"]
    assert {instance.nets[:3] for instance in narrow} == {("gn", "gn", "vss")}
    assert {instance.nets[:3] for instance in wide} == {("wide", "gn", "rs")}
    for group, net in (("O2_", "iout"), ("O3_", "vptat"), ("O1_", "gn")):
        cascodes = [instance for instance in instances if instance.name.startswith(f"mirror_MC{group}")]
        assert len(cascodes) == params["mirror"][{"O1_": "core", "O2_": "iout", "O3_": "vptat"}[group]]
        assert {instance.nets[0] for instance in cascodes} == {net}


def test_netlist_is_every_cell_flattened():
    built = block.cells()
    _ports, instances = subcircuits(NETLIST.read_text())["ptat"]
    assert len(instances) == sum(len(built[cell].devices) for _name, cell, _nets in block.INSTANCES)
    nets = {net for instance in instances for net in instance.nets}
    assert {"xmirror_xr", "xmirror_xo2", "xres_a_1", "xbias_p_ncas_x"} <= nets
    assert not nets & {"xr", "xo1", "dr", "do", "a1", "b"}


def test_resistors_in_series_from_vptat():
    params = tomllib.loads(PARAMS.read_text())["resistor"]
    _ports, instances = subcircuits(NETLIST.read_text())["ptat"]
    bodies = [instance for instance in instances if instance.model == "rppd" and instance.nets[0] != instance.nets[1]]
    core = [instance for instance in bodies if instance.name.startswith("res_RA")]
    assert len(core) == params["core_units"]
    assert len(bodies) - len(core) == params["vptat_units"]
    # walk the vptat resistor from vptat down to vss through its joints
    edges = {}
    for instance in bodies:
        if instance not in core:
            first, second = instance.nets[:2]
            edges.setdefault(first, []).append(second)
            edges.setdefault(second, []).append(first)
    path, node, before = ["vptat"], "vptat", None
    while node != "vss":
        node, before = next(other for other in edges[node] if other != before), node
        path.append(node)
    assert len(path) - 1 == params["vptat_units"]


def test_every_instance_is_wired_to_every_port():
    built = block.cells()
    for name, cell, nets in block.INSTANCES:
        assert sorted(nets) == sorted(built[cell].port_names()), name


def test_schematic_netlists_to_the_subcircuit(tmp_path):
    text = xschem_netlist(ROOT / "views" / "ptat.sch", ROOT / "views", tmp_path)
    # the resistor array's instance runs onto continuation lines
    text = text.replace("\n+", " ")
    drawn = []
    for line in text.splitlines():
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        cell = words[-1]
        ports, devices = views.parse_subcircuit((ROOT / "views" / f"{cell}.spice").read_text())
        drawn += assembly.flatten(words[0].lower(), cell, dict(zip(ports, words[1:-1])), devices)
    _ports, instances = subcircuits(NETLIST.read_text())["ptat"]

    def key(instance):
        return (instance.name.lower(), instance.model, instance.nets, tuple(instance.params))
    assert sorted(map(key, drawn)) == sorted(map(key, instances))


# the schematic in ngspice against the sizing and the hand calculation
@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptat_tt")
    figures = run(bench_deck("dc", ROOT / "views", folder / "dc"), folder / "dc", "dc",
                  ("iout_ua", "supply_ua", "vptat_v"))
    figures.update(run(bench_deck("tempco", ROOT / "views", folder / "tempco"), folder / "tempco", "tempco",
                       ("slope_ppm", "linearity_pct")))
    return figures


def test_current_against_the_sizing(schematic_tt):
    predicted = tomllib.loads(PARAMS.read_text())["predicted"]
    assert schematic_tt["iout_ua"] == pytest.approx(predicted["iout_ua"], rel=0.10)
    assert schematic_tt["vptat_v"] == pytest.approx(predicted["vptat_v"], rel=0.10)


def test_slope_against_the_sizing(schematic_tt):
    predicted = tomllib.loads(PARAMS.read_text())["predicted"]
    assert schematic_tt["slope_ppm"] == pytest.approx(predicted["slope_ppm"], rel=0.10)


def test_slope_against_the_hand_calculation(schematic_tt):
    # vptat = 2 (R2/R) n k/q ln K T, so its slope over its 27 C value is 1/T whatever n
    # is: 3332 ppm/K. The moderate inversion of the narrow device pulls it down a little.
    hand = 1e6 / (27 + 273.15)
    assert schematic_tt["slope_ppm"] == pytest.approx(hand, rel=0.10)


def test_vptat_slope_in_volts_against_the_hand_calculation(schematic_tt):
    # With the wide device's body on vss the drop across R is UT ln K deep in weak inversion,
    # so vptat rises by 2 x 8 x k/q ln 8 = 2.87 mV/K.
    params = tomllib.loads(PARAMS.read_text())
    ratio = 2 * params["resistor"]["vptat_units"] / params["resistor"]["core_units"]
    hand = ratio * sizing.BOLTZMANN / sizing.CHARGE * math.log(params["core"]["k"])
    assert schematic_tt["slope_ppm"] * 1e-6 * schematic_tt["vptat_v"] == pytest.approx(hand, rel=0.12)


def test_supply_against_the_branch_currents(schematic_tt):
    # the core's two branches, iout, vptat's copy, half a core current for pcas, a sixteenth
    # for ncas and the start-up pull-up near 1 uA
    core = schematic_tt["iout_ua"] / sizing.OUTPUT_RATIO
    branches = core * (2 + sizing.OUTPUT_RATIO + sizing.VPTAT_RATIO + sizing.BIAS_SHARE) + 1.0
    assert schematic_tt["supply_ua"] == pytest.approx(branches, rel=0.05)


# The start-up branch once the core runs: the switches that pull gp and pcas down must carry
# next to nothing at every corner, and su must sit near vss.
SWITCHES = ("xbias_n_mn_start_gate_1", "xbias_n_mn_start_cascode_1")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_startup_branch_is_off_once_the_core_runs(corner, tmp_path):
    deck = bench_deck("dc", ROOT / "views", tmp_path, corner)
    probes = "\n".join(f"let {name}_na = 1e9 * @n.xdut.{name}.nsg13_hv_nmos[ids]\nprint {name}_na"
                       for name in SWITCHES)
    deck = deck.replace("print iout_ua supply_ua vptat_v",
                        f"print iout_ua supply_ua vptat_v\nlet su_mv = 1000 * v(xdut.su)[last]\nprint su_mv\n{probes}")
    figures = run(deck, tmp_path, "startup_off", ("iout_ua", "su_mv") + tuple(f"{name}_na" for name in SWITCHES))
    print(f"{corner}: iout {figures['iout_ua']:.2f} uA, su {figures['su_mv']:.1f} mV, switches "
          + ", ".join(f"{figures[f'{name}_na']:.2e} nA" for name in SWITCHES))
    assert figures["su_mv"] < 100
    for name in SWITCHES:
        assert abs(figures[f"{name}_na"]) < 0.1


# The benches' own arithmetic on a stand-in whose figures are known in closed form
STANDIN_PARAMS = dict(standin_i0=20e-6, standin_line=0.0, standin_sense=0.0, standin_tau=5e-6,
                      standin_rsupply=330e3, standin_v0=1.0, standin_a=3300e-6, standin_b=0.0)


@pytest.fixture(scope="module")
def standin_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptat_standin")
    (folder / "ptat.spice").write_text(STANDIN.read_text())
    (folder / "ptat.sym").write_text((ROOT / "views" / "ptat.sym").read_text())
    return folder


def standin(bench, library, folder, figures, **changes):
    params = " ".join(f"{name}={value:g}" for name, value in dict(STANDIN_PARAMS, **changes).items())
    return run(bench_deck(bench, library, folder, params=params), folder, bench, figures)


def test_dc_bench_reads_a_known_stand_in(standin_library, tmp_path):
    figures = standin("dc", standin_library, tmp_path, ("iout_ua", "supply_ua", "vptat_v"))
    assert figures["iout_ua"] == pytest.approx(20.0, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx(20.0 + 3.3 / 0.33, rel=1e-4)
    assert figures["vptat_v"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("curvature", [4e-6, -4e-6])
def test_tempco_bench_against_a_least_squares_line(standin_library, tmp_path, curvature):
    # a bowed line either way gives the same slope and the same largest deviation
    temps = np.arange(-20, 86, 5.0)
    volts = 1.0 * (1 + 3300e-6 * (temps - 27) + curvature * (temps - 27) ** 2)
    slope, offset = np.polyfit(temps, volts, 1)
    nominal = slope * 27 + offset
    figures = standin("tempco", standin_library, tmp_path, ("slope_ppm", "linearity_pct"), standin_b=curvature)
    assert figures["slope_ppm"] == pytest.approx(1e6 * slope / nominal, rel=1e-4)
    assert figures["linearity_pct"] == pytest.approx(100 * max(abs(volts - slope * temps - offset)) / nominal,
                                                     rel=1e-3)


def test_tempco_bench_fails_without_vptat(standin_library, tmp_path):
    with pytest.raises(SimulationError, match="not finite|printed no|failed"):
        standin("tempco", standin_library, tmp_path, ("slope_ppm", "linearity_pct"), standin_v0=0.0)


@pytest.mark.parametrize("line", [0.02, -0.02])
def test_line_bench_reads_a_known_change_either_way(standin_library, tmp_path, line):
    low, high = 1 + line * (3.0 - 3.3), 1 + line * (3.6 - 3.3)
    figures = standin("line", standin_library, tmp_path, ("iout_change_pct",), standin_line=line)
    assert figures["iout_change_pct"] == pytest.approx(100 * abs(high / low - 1), rel=1e-4)


def test_line_bench_fails_without_iout(standin_library, tmp_path):
    with pytest.raises(SimulationError, match="not finite|printed no|failed"):
        standin("line", standin_library, tmp_path, ("iout_change_pct",), standin_i0=0.0)


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_startup_bench_reads_a_known_lag_either_way(standin_library, tmp_path, sense):
    # iout follows vdd through one pole of 5 us. 20 us after a 10 us ramp it is off its
    # final value by (tau/T)(1 - exp(-T/tau)) exp(-20 us/tau), 0.792 %, low or high.
    tau, ramp = 5e-6, 10e-6
    lag = tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-20e-6 / tau)
    figures = standin("startup", standin_library, tmp_path, ("iout_error_pct",), standin_sense=sense)
    assert figures["iout_error_pct"] == pytest.approx(100 * lag, rel=0.02)


@pytest.mark.parametrize("current", [0.0, 0.99e-6])
def test_startup_bench_reads_a_dead_output_as_the_whole_current(standin_library, tmp_path, current):
    # below a microampere at the operating point the figure is 100 %, far past the 2 % row
    figures = standin("startup", standin_library, tmp_path, ("iout_error_pct",), standin_i0=current)
    assert figures["iout_error_pct"] == 100


def test_startup_bench_reads_the_lag_just_above_a_microampere(standin_library, tmp_path):
    tau, ramp = 5e-6, 10e-6
    lag = tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-20e-6 / tau)
    figures = standin("startup", standin_library, tmp_path, ("iout_error_pct",), standin_i0=1.01e-6,
                      standin_sense=1.0)
    assert figures["iout_error_pct"] == pytest.approx(100 * lag, rel=0.02)
