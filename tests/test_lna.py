import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.lna import lna as block
from luzprim import assembly, catalog, kit, views
from luzprim.ngspice import SimulationError, run
from luzprim.primitives.resistor_array import ResistorArrayParams
from luzprim.sizing import lna as sizing
from luzprim.xschem import netlist as xschem_netlist

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "views" / "lna.spice"
PARAMS = ROOT / "blocks" / "lna" / "params.toml"
RINGS = ROOT / "blocks" / "lna" / "rings.toml"



def deck(title, body, control, netlist=NETLIST, vocm_ac=0):
    return f"""* {title}
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
vdd vdd 0 3.3
vss vss 0 0
vocm vocm 0 dc 1.2 ac {vocm_ac}
iib vdd ibias 20u
{body}
cl outp outn 2p
.control
set num_threads=1
{control}
.endc
.end
"""


def subcircuits(text):
    """Each .subckt of a netlist file as (ports, instances), by name."""
    found = {}
    block_lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block_lines = [line]
        elif block_lines:
            block_lines.append(line)
            if words and words[0].lower() == ".ends":
                ports, instances = views.parse_subcircuit("\n".join(block_lines))
                found[block_lines[0].split()[1]] = (ports, instances)
                block_lines = []
    return found


# the parameter set
def test_params_match_the_sizing():
    limits = sizing.read_spec(ROOT / "signoff" / "lna.limits.toml")
    chosen = sizing.size(limits, sizing.table_source(ROOT / "tables"), record=False)[0]
    assert PARAMS.read_text() == sizing.parameter_set(chosen), "run make sizing to write the parameter set again"


def test_ring_list_names_the_required_rings():
    rings = tomllib.loads(RINGS.read_text())["ring"]
    assert {(ring["cell"], ring["protects"], ring["kind"], ring["net"]) for ring in rings} == {
        ("lna", "dp_pmos_input", "nwell", "vdd"), ("lna", "dp_nmos_load", "psub", "vss")}


# the netlist
def test_netlist_devices_follow_the_params():
    params = tomllib.loads(PARAMS.read_text())
    ports, instances = subcircuits(NETLIST.read_text())["lna"]
    assert ports == list(block.PORTS)
    for prefix, part in (("input", "input"), ("cascode", "cascode"), ("load", "load")):
        side_a = [instance for instance in instances if instance.name.startswith(f"{prefix}_MA")]
        assert len(side_a) == params[part]["units"]
        assert {instance.model for instance in side_a} == {params[part]["device"]}
        assert {dict(instance.params)["w"] for instance in side_a} == {f"{params[part]['unit_w']:g}u"}
        assert {dict(instance.params)["l"] for instance in side_a} == {f"{params[part]['l']:g}u"}
    resistors = [instance for instance in instances if instance.name.startswith("sense_")]
    bodies = [instance for instance in resistors if instance.nets[0] != instance.nets[1]]
    assert {dict(instance.params)["l"] for instance in bodies} == {f"{params['sense']['l']:g}u"}
    # kit devices only, no ideal element
    assert {instance.model for instance in instances} == {"sg13_hv_pmos", "sg13_hv_nmos", "rppd", "cap_cmim"}


def test_netlist_is_every_cell_flattened():
    built = block.cells()
    _ports, instances = subcircuits(NETLIST.read_text())["lna"]
    assert len(instances) == sum(len(built[cell].devices) for _name, cell, _nets in block.INSTANCES)
    # inner nets take the instance's name, as the extracted netlist names them
    nets = {net for instance in instances for net in instance.nets}
    assert {"xtail_xo", "xbias_p_ctail_x", "xa", "xb"} <= nets
    assert not [net for net in nets if net in ("xo", "xr", "da", "db")]


def test_every_instance_is_wired_to_every_port():
    built = block.cells()
    for name, cell, nets in block.INSTANCES:
        assert sorted(nets) == sorted(built[cell].port_names()), name


def test_schematic_netlists_to_the_subcircuit(tmp_path):
    # xschem netlists the generated schematic cell by cell; flattened with each cell's own
    # subcircuit in views/, it gives the LNA's flat subcircuit device for device
    text = xschem_netlist(ROOT / "views" / "lna.sch", ROOT / "views", tmp_path)
    drawn = []
    for line in text.splitlines():
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        cell = words[-1]
        ports, devices = views.parse_subcircuit((ROOT / "views" / f"{cell}.spice").read_text())
        nets = dict(zip(ports, words[1:-1]))
        drawn += assembly.flatten(words[0].lower(), cell, nets, devices)
    _ports, instances = subcircuits(NETLIST.read_text())["lna"]

    def key(instance):
        return (instance.name.lower(), instance.model, instance.nets, tuple(instance.params))
    assert sorted(map(key, drawn)) == sorted(map(key, instances))


# the operating point against the parameter set
@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    body = "vip inp 0 dc 1.2 ac 0.5\nvin inn 0 dc 1.2 ac 0.5 180\nxdut inp inn outp outn vocm ibias vdd vss lna"
    control = """op
let supply_ma = (-i(vdd) + 20u) * 1e3
let gm_unit = @n.xdut.xinput_ma1.nsg13_hv_pmos[gm]
let gds_load = @n.xdut.xload_ma1.nsg13_hv_nmos[gds]
let out_cm = (v(outp) + v(outn)) / 2
print supply_ma gm_unit gds_load out_cm
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
print gain"""
    return run(deck("LNA operating point", body, control), tmp_path_factory.mktemp("lna_op"), "op",
               ("supply_ma", "gm_unit", "gds_load", "out_cm", "gain"))


def test_supply_against_the_branch_currents(operating_point):
    currents = tomllib.loads(PARAMS.read_text())["currents"]
    branches = sum(value for name, value in currents.items() if name != "tail_highest")
    # tail, its 1:20 reference, ibias, the cascode gate diodes and the CMFB tail
    assert operating_point["supply_ma"] == pytest.approx(branches * 1e3, rel=0.10)
    assert operating_point["out_cm"] == pytest.approx(1.2, abs=0.01)


def test_gain_against_gm1_and_r_parallel_ro5(operating_point):
    params = tomllib.loads(PARAMS.read_text())
    gm1 = operating_point["gm_unit"] * params["input"]["units"]
    ro5 = 1 / (operating_point["gds_load"] * params["load"]["units"])
    sense = params["sense"]
    resistance = ResistorArrayParams("r", w=sense["w"], l=sense["l"], units=sense["units"],
                                     resistors=2).resistance()
    predicted = gm1 * resistance * ro5 / (resistance + ro5)
    assert operating_point["gain"] == pytest.approx(predicted, rel=0.10)


# the CM loop: closed-loop drive on vocm against an ideal break at the CMFB input
def phase_margin(frequency, magnitude_db, phase_deg):
    """180 degrees plus the phase at the unity crossing.

    The loop gain of a negative feedback loop starts out positive, so a phase at the lowest
    frequency beyond 90 degrees means the sense of the loop was read wrongly.
    """
    if abs(phase_deg[0]) >= 90:
        raise AssertionError(f"the loop gain starts at {phase_deg[0]:.0f} degrees, not near 0")
    for index in range(1, len(frequency)):
        if magnitude_db[index - 1] >= 0 > magnitude_db[index]:
            share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 180 + phase
    raise AssertionError("the loop gain never crosses 0 dB")


def test_cmloop_method_against_an_ideal_loop_break(tmp_path):
    body = "vip inp 0 dc 1.2\nvin inn 0 dc 1.2\nxdut inp inn outp outn vocm ibias vdd vss lna"
    closed = deck("CM loop from the vocm drive", body, """
ac dec 20 1 1G
let h = v(xdut.sense) / v(vocm)
let t = h / (1 - h)
let mag = db(t)
let ph = 180 / pi * cph(t)
wrdata loop mag ph""", vocm_ac=1)
    run(closed, tmp_path, "closed", ())

    # the same LNA with the CMFB amplifier's sense input broken open by a large L and C
    lines = NETLIST.read_text().splitlines()
    side_a = [index for index, line in enumerate(lines) if line.startswith("Xcmfb_MA")]
    assert side_a and all(lines[index].split()[2] == "sense" for index in side_a)
    for index in side_a:
        words = lines[index].split()
        lines[index] = " ".join(words[:2] + ["sense_in"] + words[3:])
    text = "\n".join(lines) + "\n"
    text = text.replace(".ends lna", "lbreak sense sense_in 1e6\ncbreak sense_in inject 1\nvinject inject 0 dc 0 ac 1\n.ends lna")
    broken_netlist = tmp_path / "lna_broken.spice"
    broken_netlist.write_text(text)
    broken = deck("CM loop broken at the CMFB input", body, """
ac dec 20 1 1G
let t = -v(xdut.sense) / v(xdut.sense_in)
let mag = db(t)
let ph = 180 / pi * cph(t)
wrdata loop mag ph""", netlist=broken_netlist)
    run(broken, tmp_path / "broken", "broken", ())

    margins = []
    for folder in (tmp_path, tmp_path / "broken"):
        rows = [[float(value) for value in line.split()] for line in (folder / "loop").read_text().splitlines()
                if line.strip()]
        frequency = [row[0] for row in rows]
        margins.append(phase_margin(frequency, [row[1] for row in rows], [row[3] for row in rows]))
    assert all(45 < margin < 135 for margin in margins), margins
    assert margins[0] == pytest.approx(margins[1], abs=5)


def test_phase_margin_reading():
    # a one-pole loop of gain 10 at DC crosses unity near 9.95 Hz with -84.3 degrees
    frequency = [0.1, 1.0, 5.0, 9.0, 11.0, 20.0]
    gain = [10 / math.sqrt(1 + f ** 2) for f in frequency]
    magnitude = [20 * math.log10(value) for value in gain]
    phase = [-math.degrees(math.atan(f)) for f in frequency]
    assert phase_margin(frequency, magnitude, phase) == pytest.approx(180 - 84.3, abs=0.5)


def test_phase_margin_of_an_inverted_loop_fails():
    with pytest.raises(AssertionError, match="starts at 180"):
        phase_margin([1.0, 2.0], [10.0, -5.0], [180.0, 170.0])


def test_phase_margin_without_a_crossing_fails():
    with pytest.raises(AssertionError, match="never crosses"):
        phase_margin([1.0, 2.0], [10.0, 5.0], [0.0, -10.0])


# the offset bench on the schematic at typical
@pytest.fixture(scope="module")
def offset_bench(tmp_path_factory):
    text = xschem_netlist(ROOT / "benches" / "lna" / "offset.sch", ROOT / "views",
                          tmp_path_factory.mktemp("offset_netlist"))
    assert "\nEp inp vicm vdiff GND 0.5\n" in text and "\nVdiff vdiff GND 0\n" in text
    return text


def offset_deck(bench, known_mv=0.0, nodeset=None):
    """The bench with the models and the LNA, and known_mv added in series with inp."""
    body = bench.replace("Ep inp vicm vdiff GND 0.5",
                         f"Ep inp vicm_known vdiff GND 0.5\nVknown vicm_known vicm {known_mv}m")
    if nodeset:
        old, new = nodeset
        assert old in body
        body = body.replace(old, new)
    return f"""* LNA offset bench, {known_mv} mV added at inp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include {NETLIST}
{body}"""


def offset_mv(bench, folder, known_mv=0.0, nodeset=None):
    return run(offset_deck(bench, known_mv, nodeset), folder, "offset", ("vos_mv",))["vos_mv"]


@pytest.fixture(scope="module")
def clean_offset(offset_bench, tmp_path_factory):
    return offset_mv(offset_bench, tmp_path_factory.mktemp("offset_clean"))


def test_offset_bench_reads_a_known_input_offset(offset_bench, clean_offset, tmp_path):
    # 3 mV more at inp needs 3 mV less from the sweep. A swapped sense would give +3, and a
    # wrong split of vdiff between the inputs 1.5 or 6.
    assert abs(clean_offset) < 0.1
    assert offset_mv(offset_bench, tmp_path, known_mv=3) - clean_offset == pytest.approx(-3.0, abs=0.01)


def test_offset_bench_reads_an_offset_near_the_end_of_its_span(offset_bench, clean_offset, tmp_path):
    assert offset_mv(offset_bench, tmp_path, known_mv=-77) - clean_offset == pytest.approx(77.0, abs=0.01)


def test_offset_bench_fails_past_its_span(offset_bench, tmp_path):
    # no crossing within -80..80 mV, so the bench prints an error and no figure
    with pytest.raises(SimulationError, match="do not cross"):
        offset_mv(offset_bench, tmp_path, known_mv=85)


def test_offset_bench_from_a_nodeset_far_off(offset_bench, clean_offset, tmp_path):
    moved = offset_mv(offset_bench, tmp_path, nodeset=("v(outp)=1.2 v(outn)=1.2", "v(outp)=1.5 v(outn)=0.9"))
    assert moved == pytest.approx(clean_offset, abs=1e-3)


def test_offset_bench_reads_a_crossing_in_the_first_step_of_its_window(offset_bench, clean_offset, tmp_path):
    # between -4 and 0 mV, the first step of the first window, where meas would see no crossing
    assert offset_mv(offset_bench, tmp_path, known_mv=2) - clean_offset == pytest.approx(-2.0, abs=0.01)


def test_offset_bench_follows_a_crossing_outside_its_first_window(offset_bench, clean_offset, tmp_path):
    # about where the planted fault with half the input W puts it
    assert offset_mv(offset_bench, tmp_path, known_mv=56) - clean_offset == pytest.approx(-56.0, abs=0.01)


def test_offset_bench_reads_an_offset_just_inside_its_limit(offset_bench, clean_offset, tmp_path):
    assert offset_mv(offset_bench, tmp_path, known_mv=79.5) - clean_offset == pytest.approx(-79.5, abs=0.01)


@pytest.mark.parametrize("known_mv", [80.5, -80.5])
def test_offset_bench_fails_just_past_its_limit(offset_bench, known_mv, tmp_path):
    # the search stops at +-80 mV on both sides, and the bench then prints an error and no figure
    with pytest.raises(SimulationError, match="do not cross"):
        offset_mv(offset_bench, tmp_path, known_mv=known_mv)


# the short search against the former 41-point sweep, on mismatch samples of the schematic
SWEEP = ROOT / "tests" / "cases" / "lna" / "offset_sweep.spice"
SAMPLES = 40
MISMATCH = {
    "tt": ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", 27, 3.3),
    "slow": ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", 85, 3.0),
}


def search_and_sweep(bench, corner, seed, folder):
    """The bench's search, then the former sweep, on one mismatch sample in one ngspice run."""
    mos, res, cap, temp, vdd = MISMATCH[corner]
    body = bench.replace("print vos_mv\n", "print vos_mv\n" + SWEEP.read_text(), 1)
    assert "sweep_mv" in body
    text = f"""* LNA offset bench at {corner}, mismatch sample {seed}, searched and swept
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option seed={seed}
.temp {temp}
.param vdd={vdd}
.include {NETLIST}
{body}"""
    return run(text, folder, "offset", ("vos_mv", "sweep_mv"))


@pytest.mark.parametrize("corner", sorted(MISMATCH))
def test_offset_search_equals_the_former_sweep_on_mismatch_samples(offset_bench, corner, tmp_path):
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        figures = list(pool.map(lambda seed: search_and_sweep(offset_bench, corner, seed, tmp_path / f"sample_{seed}"),
                                range(1, SAMPLES + 1)))
    assert len({figure["sweep_mv"] for figure in figures}) == SAMPLES, "the samples do not differ"
    worst = max(abs(figure["vos_mv"] - figure["sweep_mv"]) for figure in figures)
    print(f"offset at {corner}, {SAMPLES} samples: search and sweep differ by {worst:.2g} mV at most")
    assert worst <= 0.01


# the layout
@pytest.fixture(scope="module")
def drawn():
    return block.layout(block.cells())


def test_layout_labels_every_port_in_the_top_cell(drawn):
    layout, top, ports = drawn
    assert [port.name for port in ports] == list(block.PORTS)
    labels = set()
    for metal in ("Metal4", "Metal5"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(block.PORTS)


def test_pairs_share_one_axis(drawn):
    layout, top, _ports = drawn
    centres = {instance.cell.name: instance.bbox().center().x for instance in top.each_inst()}
    for cell in ("dp_pmos_input", "dp_pmos_cascode", "dp_nmos_load"):
        assert centres[cell] == 0, cell


def test_layout_draws_every_listed_ring():
    assert set(block.RINGS) == {(ring["protects"], ring["kind"], ring["net"])
                                for ring in tomllib.loads(RINGS.read_text())["ring"]}


# The planted load short's gain entry. signoff cannot extract the layout with outn on the
# substrate net, so the ac bench itself runs here on the schematic with outn tied to vss, at
# the corner where the gain row catches the short (slow) and at typical, where it does not:
# there the CMFB saturates and outp alone keeps the swing.
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 3.3),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 85, 3.0),
}
GAIN_MIN_DB = 20


@pytest.fixture(scope="module")
def load_short_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load_short_views")
    lines = NETLIST.read_text().splitlines()
    unit = next(line for line in lines if line.startswith("Xload_MA1 "))
    drain, _gate, source = unit.split()[1:4]
    assert (drain, source) == ("outn", "vss")
    text = "\n".join(lines).replace(".ends lna", f"vshort {drain} {source} 0\n.ends lna") + "\n"
    (folder / "lna.spice").write_text(text)
    (folder / "lna.sym").write_text((ROOT / "views" / "lna.sym").read_text())
    return folder


def ac_gain(library, corner, folder):
    bench = xschem_netlist(ROOT / "benches" / "lna" / "ac.sch", library, folder / "netlist")
    assert f".include {library.resolve() / 'lna.spice'}" in bench
    mos, res, cap, temp, vdd = CORNERS[corner]
    deck = f"""* LNA ac bench at {corner}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.param vdd={vdd}
{bench}"""
    return run(deck, folder, "ac", ("gain_db",))["gain_db"]


@pytest.mark.parametrize("corner", CORNERS)
def test_load_drain_short_gain_at_each_corner(load_short_library, corner, tmp_path):
    clean = ac_gain(ROOT / "views", corner, tmp_path / "clean")
    faulty = ac_gain(load_short_library, corner, tmp_path / "short")
    print(f"gain at 1 MHz, {corner}: {clean:.2f} dB clean, {faulty:.2f} dB with the load short")
    assert clean > GAIN_MIN_DB
    if corner == "slow":
        assert faulty < GAIN_MIN_DB
    else:
        assert faulty > GAIN_MIN_DB


# the startup bench's 20 us run against the former 60 us run, on the schematic at every corner
STARTUP_FORMER = ROOT / "tests" / "cases" / "lna" / "startup_60us.spice"


def startup_and_former(bench, corner, folder):
    body = bench.replace("print cm_error_mv\n", "print cm_error_mv\n" + STARTUP_FORMER.read_text(), 1)
    assert "former_mv" in body
    text = f"""* LNA startup bench at {corner['name']}, then the former 60 us run
.lib cornerMOShv.lib mos_{corner['process']}
.lib cornerRES.lib res_{corner.get('res', 'typ')}
.lib cornerCAP.lib cap_{corner.get('cap', 'typ')}
.temp {corner['temp']}
.param vdd={corner['vdd']}
{body}"""
    return run(text, folder, "startup", ("cm_error_mv", "former_mv"))


def test_startup_bench_equals_the_former_60_us_run_at_every_corner(tmp_path):
    bench = xschem_netlist(ROOT / "benches" / "lna" / "startup.sch", ROOT / "views", tmp_path / "netlist")
    corners = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["corner"]
    assert len(corners) == 7
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        figures = list(pool.map(lambda corner: startup_and_former(bench, corner, tmp_path / corner["name"]), corners))
    for corner, figure in zip(corners, figures):
        change = 100 * (figure["cm_error_mv"] / figure["former_mv"] - 1)
        print(f"startup, {corner['name']}: {figure['cm_error_mv']:.5f} mV, {figure['former_mv']:.5f} mV at 60 us ({change:+.4f} %)")
        assert figure["cm_error_mv"] == pytest.approx(figure["former_mv"], rel=0.01), corner["name"]
