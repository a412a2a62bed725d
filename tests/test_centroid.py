import random
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from luzprim import catalog, kit
from luzprim.centroid import CentroidError, GateCentroid, balance, chain_centroids, gate_centroids
from luzprim.primitives.diff_pair import DiffPairParams, diff_pair, draw_pair

CASES = Path(__file__).parent / "cases"

SMALL = DiffPairParams("dp_small", "sg13_hv_pmos", w=4.0, l=0.5, units=2, rows=2, dummies=1)


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def small_pair(tmp_path):
    cell = diff_pair(SMALL)
    return cell.layout, cell.top, tmp_path / f"{SMALL.name}.gds"


# balanced pairs

@pytest.mark.parametrize("params", catalog.DIFF_PAIRS, ids=lambda params: params.name)
def test_catalog_pair_balanced(tmp_path, params):
    path = diff_pair(params).write(tmp_path)[0]
    centroids = gate_centroids(path)
    assert [centroid.gates for centroid in centroids.values()] == [params.units, params.units]
    assert balance(centroids).within


@pytest.mark.parametrize("params", [
    DiffPairParams("dp_large", "sg13_hv_pmos", w=10.0, l=0.5, units=20, rows=4, dummies=2),
    DiffPairParams("dp_separate", "sg13_hv_pmos", w=10.0, l=0.5, units=8, rows=2, sources="separate"),
    DiffPairParams("dp_nmos", "sg13_hv_nmos", w=10.0, l=2.0, units=4, rows=2),
    DiffPairParams("dp_wide_a", "sg13_hv_pmos", w=4.0, l=0.5, units=4, rows=2, w_a=6.0),
], ids=lambda params: params.name)
def test_pair_balanced(tmp_path, params):
    path = diff_pair(params).write(tmp_path)[0]
    centroids = gate_centroids(path)
    assert [centroid.gates for centroid in centroids.values()] == [params.units, params.units]
    result = balance(centroids)
    assert result.within, result


def test_unbalanced_case(tmp_path):
    case = tomllib.loads((CASES / "unbalanced_pair.toml").read_text())
    params = DiffPairParams(**case["params"])
    layout, top, _ = draw_pair(params, case["patterns"])
    centroids = gate_centroids(write(layout, tmp_path / "unbalanced.gds"))
    result = balance(centroids)
    assert not result.within
    assert result.dx > 5


def test_small_pair_centroid_against_hand_calculation(tmp_path):
    # dp_pmos_small by hand: one unit a side per row, AB over BA. The stripe pitch is
    # 0.5 + 0.38 = 0.88 um; the dummy island's stripes sit at x = 0 and 880, the main island
    # starts 150 + 210 + 150 nm further on at 1390, and its two gates are centred 440 nm past
    # their stripes, at 1830 and 2710. A takes the first in row 0 and the second in row 1, so
    # x = 2270 for A and B alike. The gates are 4 um tall, centred at 2000 in row 0 and at
    # 2000 + 7500 (4 + 2.3 + 0.5 + 0.7 um of row pitch) in row 1, so y = 5750.
    path = catalog.builders()["dp_pmos_small"]().write(tmp_path)[0]
    centroids = gate_centroids(path)
    for net in ("ga", "gb"):
        assert (centroids[net].x, centroids[net].y) == pytest.approx((2270, 5750), abs=1)
        assert centroids[net].area == pytest.approx(2 * 500 * 4000)


# balance limits

@pytest.mark.parametrize("offset, within", [((5, 0), True), ((6, 0), False), ((3, 4), True), ((0, -6), False)])
@pytest.mark.parametrize("order", ["ab", "ba"])
def test_balance_limit(offset, within, order):
    near = GateCentroid(1000.0, 2000.0, 2, 1.0)
    far = GateCentroid(1000.0 + offset[0], 2000.0 + offset[1], 2, 1.0)
    centroids = {"ga": near, "gb": far} if order == "ab" else {"gb": far, "ga": near}
    assert balance(centroids, tolerance_nm=5).within is within


def test_balance_tolerance_applied():
    centroids = {"ga": (0.0, 0.0), "gb": (6.0, 0.0)}
    assert balance(centroids, tolerance_nm=6).within
    assert not balance(centroids, tolerance_nm=5.9).within


@pytest.mark.parametrize("centroids, tolerance", [
    ({"ga": (0.0, 0.0)}, 5),
    ({"ga": (0.0, 0.0), "gb": (0.0, 0.0), "gc": (0.0, 0.0)}, 5),
    ({"ga": (0.0, 0.0), "gb": (float("nan"), 0.0)}, 5),
    ({"ga": (0.0, 0.0), "gb": "left"}, 5),
    ({"ga": (0.0, 0.0), "gb": (0.0,)}, 5),
    ({"ga": (0.0, 0.0), "gb": (0.0, 0.0)}, -1),
    ({"ga": (0.0, 0.0), "gb": (0.0, 0.0)}, "five"),
])
def test_balance_bad_input(centroids, tolerance):
    with pytest.raises(CentroidError):
        balance(centroids, tolerance_nm=tolerance)


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(CentroidError, match="no such GDS"):
        gate_centroids(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(CentroidError, match="not a GDS"):
        gate_centroids(path)


def test_truncated_file(tmp_path):
    layout, top, path = small_pair(tmp_path)
    data = write(layout, path).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CentroidError, match="unreadable GDS"):
        gate_centroids(path)


def test_missing_top_cell(tmp_path):
    layout, top, path = small_pair(tmp_path)
    with pytest.raises(CentroidError, match="no cell named"):
        gate_centroids(write(layout, path), cell_name="absent")


def test_two_top_cells(tmp_path):
    layout, top, path = small_pair(tmp_path)
    layout.create_cell("stray")
    write(layout, path)
    with pytest.raises(CentroidError, match="one top cell"):
        gate_centroids(path)
    assert balance(gate_centroids(path, cell_name=top.name)).within


def test_missing_label(tmp_path):
    layout, top, path = small_pair(tmp_path)
    with pytest.raises(CentroidError, match="no label 'gc'"):
        gate_centroids(write(layout, path), nets=("ga", "gc"))


# broken gate path

@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2"])
def test_cut_path(tmp_path, layer):
    layout, top, path = small_pair(tmp_path)
    layout.clear_layer(kit.layer(layout, layer))
    with pytest.raises(CentroidError, match="reaches no gate"):
        gate_centroids(write(layout, path))


def test_label_off_metal(tmp_path):
    layout, top, path = small_pair(tmp_path)
    layout.clear_layer(kit.layer(layout, "Metal3"))
    with pytest.raises(CentroidError, match="on no Metal3"):
        gate_centroids(write(layout, path))


def test_short(tmp_path):
    layout, top, path = small_pair(tmp_path)
    metal3 = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal3")))
    top.shapes(kit.layer(layout, "Metal3")).insert(metal3.bbox())
    with pytest.raises(CentroidError, match="short"):
        gate_centroids(write(layout, path))


def test_open(tmp_path):
    layout, top, path = small_pair(tmp_path)
    corner = top.bbox().p2
    top.shapes(kit.layer(layout, "Metal3")).insert(db.Box(corner.x + 1000, 0, corner.x + 1500, 500))
    top.shapes(kit.layer(layout, "Metal3.text")).insert(db.Text("ga", db.Trans(db.Point(corner.x + 1250, 250))))
    with pytest.raises(CentroidError, match="separate nets"):
        gate_centroids(write(layout, path))


# chains from a drain, on a mirror
def small_mirror(tmp_path):
    from luzprim.primitives.mirror import MirrorParams, mirror
    cell = mirror(MirrorParams("mir_small", "sg13_hv_pmos", w=4.0, l=1.0, l_cascode=0.5, ref=1, out=2))
    return cell.layout, cell.top, tmp_path / "mir_small.gds"


def test_chain_against_hand_calculation(tmp_path):
    # One reference between two outputs, ORO, with the cascodes in the row above. The
    # first hop from each drain gives the cascodes, the second the mirror units.
    layout, top, path = small_mirror(tmp_path)
    chains = chain_centroids(write(layout, path))
    for net, count in (("dr", 1), ("do", 2)):
        cascode, unit = chains[net]
        assert (cascode.gates, unit.gates) == (count, count)
        assert cascode.y > unit.y
        assert cascode.area == pytest.approx(count * 500 * 4000)
        assert unit.area == pytest.approx(count * 1000 * 4000)
    assert chains["dr"][1].x == pytest.approx(chains["do"][1].x, abs=1)


@pytest.mark.parametrize("hops", [0, -1, True, 1.5, "2"])
def test_chain_refuses_bad_hops(tmp_path, hops):
    layout, top, path = small_mirror(tmp_path)
    with pytest.raises(CentroidError, match="hops"):
        chain_centroids(write(layout, path), hops=hops)


def test_chain_missing_label(tmp_path):
    layout, top, path = small_mirror(tmp_path)
    with pytest.raises(CentroidError, match="no label 'dx'"):
        chain_centroids(write(layout, path), nets=("dr", "dx"))


def test_chain_cut_from_the_diffusion(tmp_path):
    layout, top, path = small_mirror(tmp_path)
    layout.clear_layer(kit.layer(layout, "Via1"))
    with pytest.raises(CentroidError, match="hop 1 from 'dr' reaches no gate"):
        chain_centroids(write(layout, path))


def test_chain_missing_file(tmp_path):
    with pytest.raises(CentroidError, match="no such GDS"):
        chain_centroids(tmp_path / "absent.gds")
