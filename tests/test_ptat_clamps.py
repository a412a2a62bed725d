import math
from pathlib import Path

import pytest

from luzprim.ngspice import SimulationError, run
from luzprim.xschem import netlist as xschem_netlist
from test_ptat import CORNERS, bench_deck, header, subcircuits

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "views" / "ptat.spice"
PIECE = ROOT / "benches" / "ptat" / "ptat_clamps.sym"
LOAD_CASE = ROOT / "tests" / "cases" / "ptat_clamps_load.sch"

TOLERANCE = 1e-3        # iout of a deck against the dc bench at the same load voltage
SWEEP = "dc vrelease -3 -15 -0.5"


class OffPoint(Exception):
    pass


def within(figure, reference, tolerance=TOLERANCE):
    """True when figure is within tolerance of reference, as a fraction of reference."""
    if not (math.isfinite(figure) and math.isfinite(reference)) or reference == 0:
        raise OffPoint(f"no comparison of {figure} with {reference}")
    return abs(figure / reference - 1) <= tolerance


@pytest.fixture(scope="module")
def load_netlist(tmp_path_factory):
    return xschem_netlist(LOAD_CASE, PIECE.parent, tmp_path_factory.mktemp("load_case"))


def at_temperature(deck, corner, temp):
    line = f".temp {CORNERS[corner]['temp']}\n"
    assert line in deck
    return deck.replace(line, f".temp {temp}\n")


def load_deck(text, corner, temp=None):
    deck = f"* ptat core with the clamps and an NMOS diode load at {corner}\n{header(corner)}.include {NETLIST}\n{text}"
    return deck if temp is None else at_temperature(deck, corner, temp)


def operating_point(deck, corner, folder, temp=None):
    """iout of a load deck and of the dc bench at the voltage that the load settles to.

    With temp, the dc bench runs at that temperature in place of the corner's.
    A failed run raises SimulationError, and iout off the dc bench's by more than
    TOLERANCE raises OffPoint.
    """
    load = run(deck, folder / "load", "load", ("iout_ua", "load_v"))
    bench = bench_deck("dc", ROOT / "views", folder / "dc", corner)
    if temp is not None:
        bench = at_temperature(bench, corner, temp)
    fixed = "Vload iout GND 0.9"
    if fixed not in bench:
        raise OffPoint(f"the dc bench has no line '{fixed}'")
    bench = bench.replace(fixed, f"Vload iout GND {load['load_v']:.9f}")
    reference = run(bench, folder / "dc", "dc", ("iout_ua",))["iout_ua"]
    if not within(load["iout_ua"], reference):
        raise OffPoint(f"iout {load['iout_ua']:.6g} uA against {reference:.6g} uA from the dc bench "
                       f"at {load['load_v']:.4f} V")
    return load["iout_ua"], reference


# the comparison
@pytest.mark.parametrize("reference, figure", [(20.0, 20.0199), (20.0199, 20.0), (20.0, 19.9801), (19.9801, 20.0)])
def test_just_inside_the_tolerance_either_way(reference, figure):
    assert within(figure, reference)


@pytest.mark.parametrize("reference, figure", [(20.0, 20.0201), (20.0201, 20.0), (20.0, 19.9799), (19.9799, 20.0)])
def test_just_past_the_tolerance_either_way(reference, figure):
    assert not within(figure, reference)


@pytest.mark.parametrize("reference, figure", [(20.0, math.nan), (math.nan, 20.0), (0.0, 20.0), (20.0, math.inf)])
def test_missing_figure_fails(reference, figure):
    with pytest.raises(OffPoint):
        within(figure, reference)


def test_garbled_load_deck_fails(load_netlist, tmp_path):
    deck = load_deck(load_netlist.replace("print iout_ua load_v", "print iout_ua"), "tt")
    with pytest.raises(SimulationError, match="printed no load_v"):
        operating_point(deck, "tt", tmp_path)


# the piece as xschem writes it
def clamp_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("Bclamp_")]


def test_piece_clamps_inner_nets_of_the_core_at_its_path(load_netlist):
    _ports, instances = subcircuits(NETLIST.read_text())["ptat"]
    nets = {net for instance in instances for net in instance.nets}
    lines = clamp_lines(load_netlist)
    assert len(lines) == 8, load_netlist
    inner = [words[2] for words in lines if words[2].startswith("xdut.xptat.")]
    assert len(inner) == 7
    assert {node.removeprefix("xdut.xptat.") for node in inner} <= nets
    assert [words[2] for words in lines if "." not in words[2]] == ["vptat"]
    assert "v(vdd) - 1.1 - v(xdut.xptat.gp)" in load_netlist
    assert "Vrelease release GND -15" in load_netlist


def test_piece_writes_nothing_at_a_lower_level():
    # only_toplevel keeps the lines out of a subcircuit, where the paths would be wrong
    assert "only_toplevel=true" in PIECE.read_text()


def test_benches_clamp_through_the_piece():
    for bench in sorted((ROOT / "benches" / "ptat").glob("*.sch")):
        text = bench.read_text()
        assert "C {ptat_clamps.sym}" in text and "dut=xdut " in text, bench.name
        assert "Bclamp" not in text, bench.name
        # startup lets go of the clamps in a second transient, the others in a sweep
        if bench.stem == "startup":
            assert "alter @vrelease[pwl] = [ 0 -3 1u -3 13u -15 1 -15 ]" in text, bench.name
        else:
            assert SWEEP in text, bench.name


# the core with a load, at every corner
@pytest.mark.parametrize("corner", list(CORNERS))
def test_load_deck_reaches_the_dc_bench(load_netlist, corner, tmp_path):
    iout, reference = operating_point(load_deck(load_netlist, corner), corner, tmp_path)
    print(f"{corner}: iout {iout:.5f} uA, dc bench {reference:.5f} uA")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_release_cut_short_fails(load_netlist, corner, tmp_path):
    # stopped at -6 the clamps still conduct 1 uS
    assert SWEEP in load_netlist
    deck = load_deck(load_netlist.replace(SWEEP, "dc vrelease -3 -6 -0.5"), corner)
    with pytest.raises((SimulationError, OffPoint)):
        operating_point(deck, corner, tmp_path)


CONVERGE_WITHOUT_CLAMPS = ("slow", "fast_hot_low", "slow_mos_fast_passives")


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(
        strict=True, reason="on the schematic Newton reaches the operating point at this corner without the "
                            "clamps; the extracted netlist is where a plain op stops short"))
    if corner in CONVERGE_WITHOUT_CLAMPS else corner
    for corner in CORNERS])
def test_clamps_left_out_fail(load_netlist, corner, tmp_path):
    # Both gmin steppings fail here, and ngspice goes on to source stepping. The run counts
    # the failed stepping as a failure.
    text = "\n".join(line for line in load_netlist.splitlines() if not line.startswith("Bclamp_"))
    assert len(text.splitlines()) == len(load_netlist.splitlines()) - 8
    with pytest.raises((SimulationError, OffPoint)):
        operating_point(load_deck(text, corner), corner, tmp_path)


# A supply ramp of 10 ms, with vdd rising from 0 V and the clamps at rest. The core turns on
# within some tens of microseconds near 0.6 V, and a step of 100 us without a bound on the
# largest step can abort there with "Timestep too small", though not at every corner or in
# every deck, so only the bounded step is held here.
RAMP = "Vsupply vdd 0 {vdd}"
BOUNDED = "tran 100u 20m 0 5u"


def ramp_deck(text, corner, analysis):
    assert RAMP in text and SWEEP in text
    return load_deck(text.replace(RAMP, "Vsupply vdd 0 pwl(0 0 10m {vdd})").replace(SWEEP, analysis), corner)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_supply_ramp_with_a_bounded_step_reaches_the_dc_bench(load_netlist, corner, tmp_path):
    iout, reference = operating_point(ramp_deck(load_netlist, corner, BOUNDED), corner, tmp_path)
    print(f"{corner}: iout {iout:.5f} uA 10 ms after the ramp, dc bench {reference:.5f} uA")



# A sweep of vdd up from 0 V at tt and two cold temperatures. Every point must converge
# without a failed gmin or source stepping.
SUPPLY_SWEEP = "dc vsupply 0 3.3 0.1"
RSHUNT = "rshunt=1e12"


def supply_sweep_deck(text, temp):
    assert SWEEP in text
    deck = load_deck(text.replace(SWEEP, SUPPLY_SWEEP), "tt", temp)
    assert RSHUNT in deck
    return deck


@pytest.mark.parametrize("temp", [0, -20])
def test_supply_sweep_from_zero_reaches_the_dc_bench(load_netlist, temp, tmp_path):
    iout, reference = operating_point(supply_sweep_deck(load_netlist, temp), "tt", tmp_path, temp)
    print(f"tt at {temp} C: iout {iout:.5f} uA at the top of the sweep, dc bench {reference:.5f} uA")

