import math
import shutil
from pathlib import Path

import pytest

from luzprim.sizing import bench, gmid, lna

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLES = ROOT / "tables"


@pytest.fixture(scope="module")
def spec():
    return lna.read_spec(LIMITS)


@pytest.fixture(scope="module")
def tables():
    return lna.table_source(TABLES)


@pytest.fixture(scope="module")
def sized(spec, tables):
    return lna.size(spec, tables)


# specification
def test_spec_rows_and_corners(spec):
    assert (spec.noise_1m, spec.gain, spec.bandwidth, spec.supply, spec.flatness, spec.area) == \
        (5, 20, 15, 1.5, 0.5, 40000)
    assert [corner[0] for corner in spec.corners] == [
        "tt", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives"]
    assert spec.corners[5] == ("slow_mos_fast_passives", "ss", 3.0, 85, "bcs")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(lna.SizingError, match="cannot read"):
        lna.read_spec(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = gain")
    with pytest.raises(lna.SizingError, match="cannot read"):
        lna.read_spec(path)


def test_limits_without_a_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name = "bandwidth"', 'name = "bandwidth_typo"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(lna.SizingError, match="row bandwidth has no min"):
        lna.read_spec(path)


def test_missing_tables_fail(spec, tmp_path):
    with pytest.raises(gmid.TableError):
        lna.evaluate(lna.table_source(tmp_path), spec, 68, 1900.0)


# hand calculations
def test_flatness_bandwidth_by_hand():
    # 10 log((1 + 100/f^2) / (1 + 1/f^2)) = 0.5 dB with f in MHz gives
    # f^2 = (100 - 10^0.05) / (10^0.05 - 1) = 810.6, so f = 28.47 MHz
    assert lna.bandwidth_for_flatness(0.5) / 1e6 == pytest.approx(28.47, abs=0.01)
    assert lna.flatness(28.47e6) == pytest.approx(0.5, abs=0.001)


def test_supply_by_hand():
    # 1.2 mA of tail, 60 uA for its 1:20 reference, 20 uA of ibias, 52.5 uA for the cascode
    # gate diodes and 50 uA for the CMFB amplifier
    assert lna.supply_ma(1.2e-3) == pytest.approx(1.3825)


def test_sense_resistor_reaches_its_value():
    resistor = lna.sense_resistor(1900.0)
    assert resistor.resistance() == pytest.approx(1900.0, abs=3.0)
    assert (resistor.w, resistor.units, resistor.connection) == (1.0, 2, "series")


# picking the worst corner
@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(sized, order):
    chosen, _tried = sized
    corners = chosen.corners[::order]
    picked = lna.Sizing(**{**chosen.__dict__, "corners": corners})
    assert picked.worst("gain_db").gain_db == min(corner.gain_db for corner in corners)
    assert picked.worst("noise_1m", least=False).noise_1m == max(corner.noise_1m for corner in corners)
    assert picked.worst("gain_db").name == chosen.worst("gain_db").name


# the sizing
def test_chosen_width_is_the_narrowest_that_reaches_the_target(sized):
    chosen, tried = sized
    margins = dict((sizing.input_units, found) for sizing, found in tried)
    found = margins[chosen.input_units]
    assert min(found["gain"][0], found["bandwidth"][0]) >= lna.TARGET_MARGIN_DB
    assert all(found[row][0] >= 0 for row in ("noise_1m", "supply_current", "area"))
    narrower = [units for units in margins if units < chosen.input_units]
    for units in narrower:
        assert min(margins[units]["gain"][0], margins[units]["bandwidth"][0]) < lna.TARGET_MARGIN_DB


def test_trim_restores_typical_gm1(spec, tables, sized):
    chosen, _tried = sized
    tail, corner = lna.trim_tail(tables, spec, chosen.input_units)
    _name, process, _vdd, temp, _res = next(item for item in spec.corners if item[0] == corner)
    width = chosen.input_w * 1e-6

    def gm1(process, temp, current):
        return tables("sg13_hv_pmos", process, temp).at(0.5, 0.6, id_w=current / 2 / width).gm_id * current / 2

    target = gm1("tt", 27, lna.TAIL_NOMINAL)
    assert gm1(process, temp, tail) == pytest.approx(target, rel=1e-4)
    assert gm1(process, temp, tail * 0.99) < target
    assert chosen.tail_highest >= tail
    assert chosen.supply_ma == pytest.approx(lna.supply_ma(chosen.tail_highest))


def test_flatness_attempts_are_recorded(spec, tables):
    attempts = lna.flatness_attempts(spec, tables)
    assert len(attempts) == 3
    needed = lna.bandwidth_for_flatness(spec.flatness) / 1e6
    widths = [sizing.input_w for sizing, _needed in attempts]
    assert widths == sorted(widths)
    for sizing, bandwidth in attempts:
        assert bandwidth == pytest.approx(needed)
        assert sizing.area_um2 <= spec.area
        assert sizing.worst("bandwidth_mhz").bandwidth_mhz == pytest.approx(needed, rel=0.01)


# against ngspice on the half circuit
@pytest.mark.parametrize("corner_name", ["tt", "slow_mos_fast_passives", "slow"])
def test_half_circuit_agrees_with_the_sizing(spec, sized, corner_name, tmp_path):
    chosen, _tried = sized
    corner = next(item for item in spec.corners if item[0] == corner_name)
    predicted = next(item for item in chosen.corners if item.name == corner_name)
    simulated = bench.run(chosen, corner, tmp_path)
    assert simulated["gm1"] == pytest.approx(predicted.gm1, rel=0.15)
    assert simulated["gm5"] == pytest.approx(predicted.gm5, rel=0.15)
    assert simulated["vn_1m"] == pytest.approx(predicted.noise_1m, rel=0.15)
    assert 10 ** (simulated["gain_db"] / 20) == pytest.approx(10 ** (predicted.gain_db / 20), rel=0.15)
    assert simulated["bw_mhz"] == pytest.approx(predicted.bandwidth_mhz, rel=0.15)
    # the cascode servo holds the input device at its table VDS
    assert simulated["vs"] - simulated["vx"] == pytest.approx(lna.INPUT["vds"], abs=0.01)


def test_bench_without_ngspice_fails(spec, sized, tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        bench.run(sized[0], spec.corners[0], tmp_path)


def test_bench_with_a_broken_deck_fails(spec, sized, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "deck", lambda sizing, corner: "* broken\nxm1 a b\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run(sized[0], spec.corners[0], tmp_path)


def test_bench_that_prints_no_figure_fails(spec, sized, tmp_path, monkeypatch):
    text = bench.deck(sized[0], spec.corners[0]).replace("print vn_1m", "")
    monkeypatch.setattr(bench, "deck", lambda sizing, corner: text)
    with pytest.raises(bench.BenchError, match="printed no vn_1m"):
        bench.run(sized[0], spec.corners[0], tmp_path)


def test_flatness_of_a_one_pole_response():
    # at 28.47 MHz the 10 MHz end deviates most; far above, the response is flat
    assert lna.flatness(1e12) == pytest.approx(0.0, abs=1e-6)
    assert lna.flatness(15e6) > lna.flatness(30e6) > 0
    assert math.isclose(lna.flatness(10e6), 10 * math.log10(2 / (1 + 0.01)), rel_tol=1e-6)
