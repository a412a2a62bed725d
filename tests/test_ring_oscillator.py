import math
import tomllib
from pathlib import Path

import pytest

from blocks.ring_oscillator import ring_oscillator as block
from luzprim import assembly, views
from luzprim.ngspice import run
from luzprim.xschem import netlist as xschem_netlist

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "views" / "ring_oscillator.spice"
STAGES = ROOT / "views" / "ring_oscillator_stages.spice"
LIMITS = ROOT / "signoff" / "ring_oscillator.limits.toml"
STANDIN = ROOT / "tests" / "cases" / "ring_oscillator_standin.spice"
BENCHES = ROOT / "benches" / "ring_oscillator"

CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
ROWS = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
OSC = ("f_mhz", "swing_pct", "duty_pct", "start_ns", "supply_ua")


def header(corner, params=""):
    """Models, temperature and supply of one corner of the limits."""
    entry = CORNERS[corner]
    return (f".lib cornerMOShv.lib mos_{entry['process']}\n.temp {entry['temp']}\n"
            f".param vdd={entry['vdd']} {params}\n")


def bench_deck(bench, library, folder, corner="tt", params=""):
    """A bench netlisted by xschem against the ring_oscillator symbol and netlist in library."""
    text = xschem_netlist(BENCHES / f"{bench}.sch", library, folder / "netlist")
    include = f".include {Path(library).resolve() / 'ring_oscillator.spice'}"
    assert include in text
    return f"* ring_oscillator {bench} bench at {corner}\n{header(corner, params)}{text}"


# the stages and the netlist
def sizes(count=21, fingers=(1, 2)):
    return {"ring": {"stages": count}, "buffer": {"fingers": list(fingers)}}


def test_stages_close_an_odd_ring_through_the_nand():
    chain = block.stages(sizes(5, (1, 2)))
    assert [stage.name for stage in chain] == ["nand", "inverter_2", "inverter_3", "inverter_4", "inverter_5",
                                               "buffer_1", "buffer_2"]
    assert chain[0].inputs == ("ring_5", "en") and chain[0].output == "ring_1"
    assert [stage.inputs[0] for stage in chain[1:5]] == ["ring_1", "ring_2", "ring_3", "ring_4"]
    assert chain[5].inputs == ("ring_5",) and chain[6].output == "probe" and chain[6].fingers == 2


@pytest.mark.parametrize("count", [4, 22, 1, 2.0, "21"])
def test_stages_refuse_a_count_that_is_not_odd(count):
    with pytest.raises(ValueError, match="not an odd count"):
        block.stages(sizes(count))


def test_stages_refuse_a_missing_buffer():
    with pytest.raises(ValueError, match="at least one inverter"):
        block.stages(sizes(21, ()))


def test_params_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        block.params(tmp_path / "absent.toml")
    garbled = tmp_path / "params.toml"
    garbled.write_text("[ring\nstages = 21")
    with pytest.raises(tomllib.TOMLDecodeError):
        block.params(garbled)


def test_netlist_holds_every_finger_of_the_stage_rows():
    ports, instances = views.parse_subcircuit(NETLIST.read_text())
    assert ports == list(block.PORTS)
    params = tomllib.loads(block.PARAMS.read_text())
    fingers = 2 * params["ring"]["stages"] + 2 * sum(params["buffer"]["fingers"])
    assert len(instances) == 2 + fingers
    assert {instance.model for instance in instances} == {"sg13_hv_nmos", "sg13_hv_pmos"}
    for instance in instances:
        body = "vss" if instance.model == "sg13_hv_nmos" else "vdd"
        assert instance.nets[3] == body
        width = params["ring"]["wn" if body == "vss" else "wp"]
        assert dict(instance.params) == {"w": f"{width:g}u", "l": f"{params['ring']['l']:g}u", "ng": "1", "m": "1"}


def test_every_ring_node_drives_one_stage_but_the_last():
    _ports, instances = views.parse_subcircuit(NETLIST.read_text())
    count = tomllib.loads(block.PARAMS.read_text())["ring"]["stages"]
    gates = {}
    for instance in instances:
        gates[instance.nets[1]] = gates.get(instance.nets[1], 0) + 1
    for number in range(1, count):
        assert gates[f"xstages_ring_{number}"] == 2
    # the NAND's device at vss and the buffer's first inverter
    assert gates[f"xstages_ring_{count}"] == 4
    assert gates["en"] == 2


def test_schematic_netlists_to_the_subcircuit(tmp_path):
    text = xschem_netlist(ROOT / "views" / "ring_oscillator.sch", ROOT / "views", tmp_path).replace("\n+", " ")
    drawn = []
    for line in text.splitlines():
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        ports, devices = views.parse_subcircuit((ROOT / "views" / f"{words[-1]}.spice").read_text())
        drawn += assembly.flatten(words[0].lower(), words[-1], dict(zip(ports, words[1:-1])), devices)
    _ports, instances = views.parse_subcircuit(NETLIST.read_text())

    def key(instance):
        return (instance.name.lower(), instance.model, instance.nets, tuple(instance.params))
    assert sorted(map(key, drawn)) == sorted(map(key, instances))


# The benches' own arithmetic on a stand-in whose figures are known in closed form. en rises
# through vdd/2 at 15.5 ns.
ENABLED = 15.5e-9
STANDIN_PARAMS = dict(standin_delay=40e-9, standin_edge=1e-9, standin_width=9e-9, standin_period=20e-9,
                      standin_low=0.0, standin_high=3.3, standin_before=1.0, standin_after=1.0,
                      standin_switch=1e-3, standin_current=60e-6)


@pytest.fixture(scope="module")
def standin_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_standin")
    (folder / "ring_oscillator.spice").write_text(STANDIN.read_text())
    (folder / "ring_oscillator.sym").write_text((ROOT / "views" / "ring_oscillator.sym").read_text())
    return folder


def standin(bench, library, folder, figures, **changes):
    params = " ".join(f"{name}={value:g}" for name, value in dict(STANDIN_PARAMS, **changes).items())
    return run(bench_deck(bench, library, folder, params=params), folder, bench, figures)


def known(period=20e-9, width=9e-9, edge=1e-9, delay=40e-9):
    """What the osc bench must read off the trapezoid: frequency, duty and start time."""
    duty = 100 * (width + edge) / period
    start = 1e9 * (delay + edge / 2 + period - ENABLED)
    return 1e-6 / period, duty, start


def test_osc_bench_reads_a_known_wave(standin_library, tmp_path):
    figures = standin("osc", standin_library, tmp_path, OSC)
    frequency, duty, start = known()
    assert figures["f_mhz"] == pytest.approx(frequency, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(duty, rel=1e-3)
    assert figures["start_ns"] == pytest.approx(start, rel=1e-3)
    assert figures["swing_pct"] == pytest.approx(100, rel=1e-3)
    assert figures["supply_ua"] == pytest.approx(60, rel=1e-4)


@pytest.mark.parametrize("row, changes, figure, value", [
    # 9.9 and 100.1 MHz, each with a duty of 50 %
    ("frequency", dict(standin_period=1e-6 / 9.9, standin_width=0.5e-6 / 9.9 - 1e-9, standin_delay=20e-9),
     "f_mhz", 9.9),
    ("frequency", dict(standin_period=1e-6 / 100.1, standin_width=0.5e-6 / 100.1 - 0.2e-9, standin_edge=0.2e-9),
     "f_mhz", 100.1),
    ("duty_cycle", dict(standin_width=0.399 * 20e-9 - 1e-9), "duty_pct", 39.9),
    ("duty_cycle", dict(standin_width=0.601 * 20e-9 - 1e-9), "duty_pct", 60.1),
    ("swing", dict(standin_high=0.899 * 3.3), "swing_pct", 89.9),
    ("start_time", dict(standin_delay=(200.5 - 20 - 0.5) * 1e-9 + ENABLED, standin_period=20e-9), "start_ns", 200.5),
])
def test_osc_bench_reads_a_figure_just_past_its_limit(standin_library, tmp_path, row, changes, figure, value):
    figures = standin("osc", standin_library, tmp_path, OSC, **changes)
    assert figures[figure] == pytest.approx(value, rel=1e-3)
    limit = ROWS[row]
    assert value < limit.get("min", -math.inf) or value > limit.get("max", math.inf)


def test_osc_bench_reads_supply_current_just_past_its_limit(standin_library, tmp_path):
    figures = standin("osc", standin_library, tmp_path, OSC, standin_current=200.5e-6)
    assert figures["supply_ua"] == pytest.approx(200.5, rel=1e-4) and figures["supply_ua"] > ROWS["supply_current"]["max"]


@pytest.mark.parametrize("changes", [dict(standin_high=0.0), dict(standin_delay=300e-9),
                                     dict(standin_delay=230e-9)])
def test_osc_bench_fails_every_row_of_a_ring_that_does_not_run(standin_library, tmp_path, changes):
    # a flat output, a first edge after the transient, and one lone rising edge
    figures = standin("osc", standin_library, tmp_path, OSC, **changes)
    assert figures["f_mhz"] == 0
    assert figures["swing_pct"] < ROWS["swing"]["min"]
    assert figures["duty_pct"] < ROWS["duty_cycle"]["min"]
    assert figures["start_ns"] > ROWS["start_time"]["max"]
    assert figures["supply_ua"] > ROWS["supply_current"]["max"]


@pytest.mark.parametrize("before, after, periods", [(0.5, 1.0, 3), (1.0, 0.5, 0)])
def test_osc_bench_start_is_the_first_full_swing_period_either_way(standin_library, tmp_path, before, after,
                                                                   periods):
    # The swing steps between half and full at 100 ns. Growing, the first full period is the
    # one that starts after the step; shrinking, it is the first period.
    figures = standin("osc", standin_library, tmp_path, OSC, standin_before=before, standin_after=after,
                      standin_switch=100e-9)
    _frequency, _duty, start = known()
    assert figures["start_ns"] == pytest.approx(start + 20 * periods, rel=1e-3)


def test_osc_bench_sees_no_edge_when_the_low_level_stays_above_half_the_supply(standin_library, tmp_path):
    figures = standin("osc", standin_library, tmp_path, OSC, standin_low=1.7)
    assert figures["f_mhz"] == 0


def test_off_bench_reads_a_known_current(standin_library, tmp_path):
    figures = standin("off", standin_library, tmp_path, ("supply_na",), standin_current=50e-9)
    assert figures["supply_na"] == pytest.approx(50, rel=1e-3)


def test_off_bench_reads_a_current_just_past_its_limit(standin_library, tmp_path):
    figures = standin("off", standin_library, tmp_path, ("supply_na",), standin_current=100.5e-9)
    assert figures["supply_na"] == pytest.approx(100.5, rel=1e-3) and figures["supply_na"] > ROWS["off_current"]["max"]


# The frequency at typical against a hand calculation and against the ring's own stage delays
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_typical")
    figures = run(bench_deck("osc", ROOT / "views", folder / "osc"), folder / "osc", "osc", OSC)
    params = tomllib.loads(block.PARAMS.read_text())["ring"]
    devices = (f"xn mid gate 0 0 sg13_hv_nmos w={params['wn']}u l={params['l']}u ng=1 m=1\n"
               f"xp mid gate vdd vdd sg13_hv_pmos w={params['wp']}u l={params['l']}u ng=1 m=1\n")
    probes = ("let n_ua = 1e6 * abs(@n.xn.nsg13_hv_nmos[ids])\nlet p_ua = 1e6 * abs(@n.xp.nsg13_hv_pmos[ids])\n"
              "let gate_ff = 1e15 * (@n.xn.nsg13_hv_nmos[cgg] + @n.xp.nsg13_hv_pmos[cgg])\n")
    # the NMOS on at a full gate and the PMOS on at a full gate, drains at mid-supply, then both at mid-supply
    deck = (f"* one stage of the ring at typical\n{header('tt')}vdd vdd 0 3.3\nvmid mid 0 1.65\nvgate gate 0 3.3\n"
            f"{devices}.control\nop\n{probes}print n_ua\nalter vgate 0\nop\n{probes}print p_ua\n"
            f"alter vgate 1.65\nop\n{probes}print gate_ff\n.endc\n.end\n")
    figures.update(run(deck, folder / "stage", "stage", ("n_ua", "p_ua", "gate_ff")))
    delays = (f"* stage delays of the ring at typical\n{header('tt')}.include {STAGES}\n"
              "vdd vdd 0 pwl(0 0 5n 3.3)\nven en 0 pwl(0 0 15n 0 16n 3.3)\n"
              "x1 en probe vdd 0 ring_oscillator_stages\ncload probe 0 50f\n.control\ntran 0.05n 120n\n"
              "meas tran rising when v(x1.ring_10)=1.65 rise=3\nmeas tran falling when v(x1.ring_11)=1.65 fall=3\n"
              "meas tran again when v(x1.ring_12)=1.65 rise=3\n"
              "let fall_ns = 1e9 * (falling - rising)\nlet rise_ns = 1e9 * (again - falling)\n"
              "print fall_ns rise_ns\n.endc\n.end\n")
    figures.update(run(delays, folder / "delays", "delays", ("fall_ns", "rise_ns")))
    return figures


def test_frequency_against_the_stage_delays(typical):
    # Each edge goes round the ring twice a period, once falling and once rising at every
    # stage. The NAND and the last node's second load make the ring about 5 % slower than
    # 21 stages like the middle ones.
    count = tomllib.loads(block.PARAMS.read_text())["ring"]["stages"]
    period_ns = 1e3 / typical["f_mhz"]
    print(f"tt: {typical['f_mhz']:.2f} MHz, stage delays {typical['fall_ns']:.3f} and {typical['rise_ns']:.3f} ns")
    assert period_ns == pytest.approx(count * (typical["fall_ns"] + typical["rise_ns"]), rel=0.10)


def test_frequency_against_the_hand_calculation(typical):
    # One stage charges the next stage's gates, C at mid-supply, through half the supply with
    # the full-gate current of its PMOS and discharges them with that of its NMOS. The ring
    # ran at 0.35 of this step-input estimate on 2026-12-21, because each stage's input ramps
    # as slowly as its output, so the band below holds it to that and catches a factor of 2.
    count = tomllib.loads(block.PARAMS.read_text())["ring"]["stages"]
    charge = typical["gate_ff"] * 1e-15 * 1.65
    period = count * (charge / (typical["n_ua"] * 1e-6) + charge / (typical["p_ua"] * 1e-6))
    hand_mhz = 1e-6 / period
    print(f"tt: {typical['f_mhz']:.2f} MHz simulated, {hand_mhz:.1f} MHz by hand, C = {typical['gate_ff']:.2f} fF, "
          f"I = {typical['n_ua']:.1f} and {typical['p_ua']:.1f} uA")
    assert 0.25 < typical["f_mhz"] / hand_mhz < 0.5
