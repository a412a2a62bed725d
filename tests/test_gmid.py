import math
import re
from pathlib import Path

import pytest

from luzprim import kit
from luzprim.sizing import gmid, sweep
from luzprim.sizing.gmid import TableError

ROOT = Path(__file__).parent.parent
TABLES = ROOT / "tables"
CASES = Path(__file__).parent / "cases" / "gmid"

# the comparison point, 100 units of 10 um
CURRENT = 0.6e-3
VDS = 1.2
UNITS = 100
WIDTH = UNITS * sweep.WIDTH_UM * 1e-6


def case(name):
    return gmid.load(CASES / name)


def between(low, high, share):
    return (1 - share) * low + share * high


# lookup in the hand-written table
def test_lookup_along_one_curve():
    table = case("good.txt")
    assert (table.device, table.corner, table.temp) == ("sg13_hv_nmos", "tt", 27)
    assert table.lengths == (1, 2)
    assert table.vds == (0.3, 0.6)

    point = table.at(1, 0.3, id_w=3)
    assert point.vgs == pytest.approx(0.55)
    assert point.id_w == 3
    assert point.gm_id == pytest.approx(20)
    assert point.sid_100k_w == pytest.approx(2.5e-18)

    # gm/ID 20 also sits on the rising side at VGS 0.4 V, below the peak
    point = table.at(1, 0.3, gm_id=20)
    assert point.vgs == pytest.approx(0.55)
    assert point.id_w == pytest.approx(3)
    assert point.gm_id == 20


@pytest.mark.parametrize("name", ["good.txt", "reversed.txt"])
@pytest.mark.parametrize("l, share", [(1.25, 0.25), (1.75, 0.75)])
def test_neighbours_in_length(name, l, share):
    # at 2 A/m the 1 um curve sits at VGS 0.5 V and the 2 um curve at 0.6 V
    point = case(name).at(l, 0.3, id_w=2)
    assert point.vgs == pytest.approx(between(0.5, 0.6, share))
    assert point.gm_id == pytest.approx(between(24, 18, share))
    assert point.gds_id == pytest.approx(between(0.4, 0.2, share))
    assert point.cgg_w == pytest.approx(between(1e-9, 2e-9, share))
    assert point.sid_1m_w == pytest.approx(between(2e-19, 6e-19, share))


@pytest.mark.parametrize("name", ["good.txt", "reversed.txt"])
@pytest.mark.parametrize("vds, share", [(0.375, 0.25), (0.525, 0.75)])
def test_neighbours_in_vds(name, vds, share):
    # at 2.4 A/m the 0.3 V curve sits at VGS 0.52 V and the 0.6 V curve at 0.5 V
    point = case(name).at(1, vds, id_w=2.4)
    assert point.vgs == pytest.approx(between(0.52, 0.5, share))
    assert point.gm_id == pytest.approx(between(22.4, 24, share))
    assert point.gds_id == pytest.approx(between(0.4, 0.2, share))
    assert point.cgd_w == pytest.approx(between(3e-10, 2e-10, share))
    assert point.cdd_w == pytest.approx(between(5e-10, 6e-10, share))
    assert point.sid_100k_w == pytest.approx(between(2.2e-18, 2e-18, share))


def test_neighbours_in_both_axes():
    # gm/ID 20 lies at VGS 0.55 V on the 1 um curves and at 0.575 V on the 2 um ones
    point = case("good.txt").at(1.5, 0.45, gm_id=20)
    assert point.vgs == pytest.approx(0.5625)
    assert point.id_w == pytest.approx((3 + 3.6 + 1.75 + 2.1) / 4)


def test_peak_above_a_weak_inversion_hump():
    table = case("hump.txt")
    assert table.at(1, 0.3, gm_id=26).vgs == pytest.approx(0.5)
    assert table.at(1, 0.3, gm_id=22).vgs == pytest.approx(0.55)
    with pytest.raises(TableError, match=r"gm_id 27 1/V is outside the 10 to 26 1/V"):
        table.at(1, 0.3, gm_id=27)


# just past each limit
@pytest.mark.parametrize("point, text", [
    (dict(l=0.999, vds=0.3, id_w=2), "l 0.999 um is outside the 1 to 2 um"),
    (dict(l=2.001, vds=0.3, id_w=2), "l 2.001 um is outside the 1 to 2 um"),
    (dict(l=1, vds=0.299, id_w=2), "vds 0.299 V is outside the 0.3 to 0.6 V"),
    (dict(l=1, vds=0.601, id_w=2), "vds 0.601 V is outside the 0.3 to 0.6 V"),
    (dict(l=1, vds=0.3, gm_id=24.01), "gm_id 24.01 1/V is outside the 8 to 24 1/V"),
    (dict(l=1, vds=0.3, gm_id=7.99), "gm_id 7.99 1/V is outside the 8 to 24 1/V"),
    (dict(l=1, vds=0.3, id_w=0.999), "id_w 0.999 A/m is outside the 1 to 8 A/m"),
    (dict(l=1, vds=0.3, id_w=8.01), "id_w 8.01 A/m is outside the 1 to 8 A/m"),
    (dict(l=1.5, vds=0.3, gm_id=25), "gm_id 25 1/V is outside the 8 to 24 1/V the table holds at l 1 um"),
])
def test_just_outside_an_axis(point, text):
    with pytest.raises(TableError) as error:
        case("good.txt").at(**point)
    assert text in str(error.value)


@pytest.mark.parametrize("point", [
    dict(l=1, vds=0.3, id_w=2),
    dict(l=2, vds=0.3, id_w=2),
    dict(l=1, vds=0.6, id_w=2),
    dict(l=1, vds=0.3, gm_id=24),
    dict(l=1, vds=0.3, gm_id=8),
    dict(l=1, vds=0.3, id_w=1),
    dict(l=1, vds=0.3, id_w=8),
])
def test_just_inside_an_axis(point):
    case("good.txt").at(**point)


@pytest.mark.parametrize("point, text", [
    (dict(l=1, vds=0.3), "exactly one of gm_id and id_w"),
    (dict(l=1, vds=0.3, gm_id=20, id_w=3), "exactly one of gm_id and id_w"),
    (dict(l=math.nan, vds=0.3, id_w=3), "l nan is not a finite number"),
    (dict(l=1, vds="0.3", id_w=3), "vds '0.3' is not a finite number"),
    (dict(l=1, vds=0.3, id_w=math.inf), "id_w inf is not a finite number"),
])
def test_a_bad_lookup_is_refused(point, text):
    with pytest.raises(TableError) as error:
        case("good.txt").at(**point)
    assert text in str(error.value)


# tables that must not load
@pytest.mark.parametrize("name, line, text", [
    ("missing_column.txt", 3, "no column cdd_w"),
    ("unknown_unit.txt", 3, "column 'id_w[uA/um]'"),
    ("no_device.txt", 2, "no '# device NAME corner NAME temp C' line"),
    ("nokit.txt", 2, "device 'nokit'"),
    ("garbled.txt", 6, "10 values under 11 columns"),
    ("not_number.txt", 5, "gm_id '2.4.0' is not a number"),
    ("not_finite.txt", 7, "gm_id 'inf' is not a positive finite number"),
    ("not_positive.txt", 4, "gds_id '-0.4' is not a positive finite number"),
    ("repeated_vgs.txt", 6, "vgs 0.5 V repeats line 5"),
    ("falling_current.txt", 6, "id_w does not rise with vgs"),
])
def test_a_bad_line_is_named(name, line, text):
    with pytest.raises(TableError) as error:
        case(name)
    message = str(error.value)
    assert message.startswith(f"{CASES / name}:{line}: ")
    assert text in message


@pytest.mark.parametrize("name, text", [
    ("absent.txt", "no such table"),
    ("empty.txt", "the table holds no rows"),
    ("missing_curve.txt", "no rows at l 2 um, vds 0.6 V"),
])
def test_a_bad_table_is_named(name, text):
    with pytest.raises(TableError) as error:
        case(name)
    assert str(error.value) == f"{CASES / name}: {text}"


def test_set_reads_the_header_over_the_name():
    with pytest.raises(TableError, match="holds sg13_hv_nmos at ff and 27 C, not sg13_hv_nmos at tt and 27 C"):
        gmid.load_set(CASES / "set", "sg13_hv_nmos", "tt", 27)
    with pytest.raises(TableError, match="no such table"):
        gmid.load_set(CASES / "set", "sg13_hv_pmos", "tt", 27)


# the sweep's reading of ngspice
def sweep_output(change=None):
    lines = []
    for index in range(sweep.VGS_POINTS):
        vgs = sweep.VGS_FIRST + index * sweep.VGS_STEP
        current = 1e-6 * (index + 1)
        lines += [f"op {vgs:g} {current:g}", f"ac {20 * current:g} {current / 5:g} 2e-14 4e-15 6e-15",
                  "noise 2e-12 1e-12"]
    if change:
        change(lines)
    return "Circuit: * sweep\n" + "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def test_sweep_reads_a_curve():
    rows = sweep.parse(sweep_output(), 0.45, 1.2)
    assert len(rows) == sweep.VGS_POINTS
    l, vds, vgs, id_w, gm_id, gds_id, cgg_w, cgd_w, cdd_w, sid_100k_w, sid_1m_w = rows[1]
    assert (l, vds, vgs) == (0.45, 1.2, 0.31)
    assert id_w == pytest.approx(2e-6 / 10e-6)
    assert (gm_id, gds_id) == pytest.approx((20, 0.2))
    assert (cgg_w, cgd_w, cdd_w) == pytest.approx((2e-9, 4e-10, 6e-10))
    assert (sid_100k_w, sid_1m_w) == pytest.approx((4e-24 / 10e-6, 1e-24 / 10e-6))


def replace(index, text):
    def change(lines):
        lines[index] = text
    return change


@pytest.mark.parametrize("change, text", [
    (lambda lines: lines.pop(), "expected 151 op, ac and noise lines"),
    (lambda lines: lines.insert(4, "ac 1 1 1 1 1"), "expected 151 op, ac and noise lines"),
    (replace(5, "noise 2e-12"), "garbled point 1"),
    (replace(5, "noise 2e-12 nan"), "garbled point 1"),
    (replace(4, "ac 1e-6 1e-6 $&cgg 1e-15 1e-15"), "garbled point 1"),
    (replace(4, "ac -2e-5 4e-7 2e-14 4e-15 6e-15"), "is not positive"),
    (replace(3, "op 0.32 2e-6"), "sits at VGS 0.32 V"),
])
def test_sweep_refuses_a_garbled_curve(change, text):
    with pytest.raises(sweep.SweepError, match=re.escape(text)):
        sweep.parse(sweep_output(change), 0.45, 1.2)


def test_sweep_fails_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="ngspice is not on the PATH"):
        sweep.ngspice("* nothing\n.end\n", tmp_path)


def test_sweep_fails_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        sweep.ngspice("* nothing\n.end\n", tmp_path)


def test_sweep_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(sweep.SweepError, match="ngspice failed"):
        sweep.ngspice("* broken\nxm d g 0 0 sg13_hv_nmos w=10u l=1u\n.control\nop\n.endc\n.end\n", tmp_path)


# the tables against a fresh ngspice run
def fresh(device, l, folder):
    """Every table figure of 100 units at CURRENT and VDS, from a deck of its own.

    VGS comes from a 1 mV sweep, gm and gds from the model's operating point.
    """
    if device == "sg13_hv_pmos":
        rail = f"vtop top 0 {sweep.RAIL}\n"
        source, drain = "top", sweep.RAIL - VDS
        first, last = sweep.RAIL - 1.8, sweep.RAIL - 0.3
    else:
        rail, source, drain, first, last = "", "0", VDS, 0.3, 1.8
    model = f"@n.xm.n{device}"
    text = (
        f"* {device} at {CURRENT * 1e3:g} mA and {VDS} V\n"
        ".lib cornerMOShv.lib mos_tt\n"
        ".temp 27\n"
        f"{rail}"
        f"xm d g {source} {source} {device} w={sweep.WIDTH_UM}u l={l}u ng=1 m={UNITS}\n"
        f"vd d 0 dc {drain} ac 0\n"
        f"vg g 0 dc {first} ac 1\n"
        "hmeas out 0 vd 1\n"
        ".control\n"
        "set num_threads=1\n"
        f"dc vg {first} {last} 0.001\n"
        "let id = abs(i(vd))\n"
        f"meas dc vbias find v(g) when id={CURRENT}\n"
        'echo "bias $&vbias"\n'
        "alter vg dc = $&vbias\n"
        "op\n"
        "let id = abs(i(vd))\n"
        f"let gm = {model}[gm]\n"
        f"let gds = {model}[gds]\n"
        'echo "op $&id $&gm $&gds"\n'
        "noise v(out) vg lin 2 100k 1Meg\n"
        "setplot noise1\n"
        "let s0 = onoise_spectrum[0]\n"
        "let s1 = onoise_spectrum[1]\n"
        'echo "noise $&s0 $&s1"\n'
        "setplot const\n"
        "ac lin 1 1Meg 1Meg\n"
        "let cgg = -imag(i(vg)) / (2 * pi * 1e6)\n"
        'echo "gate $&cgg"\n'
        "alter vg ac = 0\n"
        "alter vd ac = 1\n"
        "ac lin 1 1Meg 1Meg\n"
        "let cgd = imag(i(vg)) / (2 * pi * 1e6)\n"
        "let cdd = -imag(i(vd)) / (2 * pi * 1e6)\n"
        'echo "drain $&cgd $&cdd"\n'
        ".endc\n"
        ".end\n")
    output = sweep.ngspice(text, folder)
    found = {name: values.split() for name, values in re.findall(r"^(bias|op|noise|gate|drain) (.*)$",
                                                                   output, re.MULTILINE)}
    assert sorted(found) == ["bias", "drain", "gate", "noise", "op"], f"lines missing from\n{output}"
    (gate,), (current, gm, gds), (s100k, s1m), (cgg,), (cgd, cdd) = (
        [float(value) for value in found[name]] for name in ("bias", "op", "noise", "gate", "drain"))
    return dict(vgs=sweep.RAIL - gate if source == "top" else gate, id_w=current / WIDTH,
                gm_id=gm / current, gds_id=gds / current, cgg_w=cgg / WIDTH, cgd_w=cgd / WIDTH,
                cdd_w=cdd / WIDTH, sid_100k_w=s100k ** 2 / WIDTH, sid_1m_w=s1m ** 2 / WIDTH)


def report(device, l, table, ran):
    for name, value in ran.items():
        looked = getattr(table, name)
        print(f"{device} L {l} um: {name} table {looked:.4g}, fresh {value:.4g}, "
              f"difference {100 * (looked / value - 1):+.2f} %")


@pytest.mark.parametrize("device, l", [("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.5)])
def test_table_against_fresh_run(device, l, tmp_path):
    table = gmid.load_set(TABLES, device, "tt", 27).at(l, VDS, id_w=CURRENT / WIDTH)
    ran = fresh(device, l, tmp_path)
    report(device, l, table, ran)
    assert ran["id_w"] == pytest.approx(CURRENT / WIDTH, rel=1e-3)
    assert abs(table.vgs - ran["vgs"]) < 2e-3
    for name in ("gm_id", "gds_id", "cgg_w", "cgd_w", "cdd_w"):
        assert getattr(table, name) == pytest.approx(ran[name], rel=0.02), name
    for name in ("sid_100k_w", "sid_1m_w"):
        assert getattr(table, name) == pytest.approx(ran[name], rel=0.05), name


# Between two lengths the lookup draws a straight chord through figures that fall roughly as a
# power of L. We widen each bound by the gap between that chord and a power law through the
# same two neighbours, about 1 % for gm/ID and 3 % for the NMOS noise at 0.6 um.
@pytest.mark.parametrize("device, low, high", [("sg13_hv_nmos", 0.45, 0.7), ("sg13_hv_pmos", 0.5, 0.7)])
def test_length_between_table_lengths(device, low, high, tmp_path):
    l = 0.6
    table = gmid.load_set(TABLES, device, "tt", 27)
    looked, ends = (table.at(l, VDS, id_w=CURRENT / WIDTH),
                    [table.at(length, VDS, id_w=CURRENT / WIDTH) for length in (low, high)])
    ran = fresh(device, l, tmp_path)
    report(device, l, looked, ran)
    for name, bound in (("gm_id", 0.02), ("sid_1m_w", 0.05)):
        first, second = (getattr(end, name) for end in ends)
        power = first * (l / low) ** -(math.log(first / second) / math.log(high / low))
        gap = abs(getattr(looked, name) / power - 1)
        assert getattr(looked, name) == pytest.approx(ran[name], rel=bound + gap), name
