import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from luzprim import catalog, kit, views
from luzprim.cell import Cell
from luzprim.centroid import CentroidError, plate_centroids
from luzprim.primitives.capacitor_array import (
    AREA_CAPACITANCE, PERIMETER_CAPACITANCE, CapacitorArrayParams, capacitor_array)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BASE = dict(name="cap", w=5.0, rows=2, columns=2)

# the catalog cells
LNA_CC, EIGHT = (next(unit for unit in catalog.CAPACITORS if unit.name == name) for name in ("cap_lna_cc", "cap_8x8"))

SHAPES = (
    LNA_CC,
    EIGHT,
    CapacitorArrayParams("cap_tall", w=1.2, l=5.0, rows=2, columns=5),
    CapacitorArrayParams("cap_wide", w=5.0, l=1.2, rows=5, columns=2),
    CapacitorArrayParams("cap_tall_bare", w=1.2, l=5.0, rows=2, columns=5, dummies=False),
    CapacitorArrayParams("cap_one", w=1.5),
)


def params(**changes):
    return CapacitorArrayParams(**{**BASE, **changes})


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


# just past each limit
@pytest.mark.parametrize("changes, parameter, limit", [
    (dict(w=1.13), "w", "kit minimum of 1.14 um"),
    (dict(w=1.15, l=1.13), "l", "kit minimum of 1.14 um"),
    (dict(w=1.14), "w", "MIM.f"),
    (dict(w=75.01), "w", "MIM.g"),
    (dict(w=75.0, l=75.01), "w", "MIM.g"),
    (dict(w=5.005), "w", "0.01 um"),
    (dict(l=5.001), "l", "0.01 um"),
    (dict(w=None), "w", "size in um"),
    (dict(w="5"), "w", "size in um"),
    (dict(w=math.nan), "w", "size in um"),
    (dict(l=True), "l", "size in um"),
    (dict(rows=0), "rows", "limit of 1"),
    (dict(rows=-2), "rows", "limit of 1"),
    (dict(rows=2.0), "rows", "whole number"),
    (dict(rows="2"), "rows", "whole number"),
    (dict(columns=0), "columns", "limit of 1"),
    (dict(columns=1.5), "columns", "whole number"),
    (dict(columns=True), "columns", "whole number"),
    (dict(dummies=1), "dummies", "True or False"),
    (dict(dummies=None), "dummies", "True or False"),
    (dict(name=""), "name", "subcircuit name"),
    (dict(name="cap lna"), "name", "subcircuit name"),
    (dict(name="1cap"), "name", "subcircuit name"),
    (dict(name=None), "name", "subcircuit name"),
])
def test_past_a_limit_is_refused(changes, parameter, limit):
    with pytest.raises(ValueError) as error:
        params(**changes)
    message = str(error.value)
    assert message.startswith(f"{parameter}:")
    assert limit in message


# just inside each limit
@pytest.mark.parametrize("changes", [
    dict(w=1.14, l=1.15),
    dict(w=1.15, l=1.14),
    dict(w=75.0, rows=1, columns=1),
    dict(w=75.0, l=75.0, rows=1, columns=1, dummies=False),
    dict(rows=1, columns=1),
    dict(rows=1, columns=1, dummies=False),
    dict(rows=1, columns=3),
    dict(rows=3, columns=1),
])
def test_inside_the_limits_builds(changes):
    assert isinstance(capacitor_array(params(**changes)), Cell)


def test_square_by_default():
    unit = params(w=6.5)
    assert unit.l == 6.5
    assert params(w=6.5, l=3.0).l == 3.0


# netlist
@pytest.mark.parametrize("unit", SHAPES, ids=lambda unit: unit.name)
def test_unit_counts(unit):
    ports, instances = views.parse_subcircuit(capacitor_array(unit).spice)
    assert ports == ["top", "bot"]
    groups = {}
    for instance in instances:
        values = dict(instance.params)
        assert instance.model == "cap_cmim"
        assert microns(values["w"]) == pytest.approx(unit.w)
        assert microns(values["l"]) == pytest.approx(unit.l)
        assert values["m"] == "1"
        groups.setdefault(instance.nets, []).append(instance.name)
    assert len(groups[("top", "bot")]) == unit.rows * unit.columns
    ring = (unit.rows + 2) * (unit.columns + 2) - unit.rows * unit.columns if unit.dummies else 0
    assert len(groups.get(("bot", "bot"), [])) == ring == unit.dummy_units()
    assert len(groups) == (2 if unit.dummies else 1)


def test_symbol_pins_in_port_order():
    cell = capacitor_array(params())
    ports, _instances = views.parse_subcircuit(cell.spice)
    assert views.symbol_pins(cell.symbol) == ports == ["top", "bot"]


# layout
@pytest.mark.parametrize("unit", [params(), params(dummies=False)], ids=["ring", "bare"])
def test_every_port_is_labelled(unit):
    cell = capacitor_array(unit)
    labels = {}
    for port in cell.ports:
        metal = db.Region(cell.top.shapes(kit.layer(cell.layout, port.layer)))
        for text in cell.top.shapes(kit.layer(cell.layout, f"{port.layer}.text")).each():
            if text.text_string == port.name:
                point = text.text_pos
                assert port.box.contains(point)
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
                labels[port.name] = labels.get(port.name, 0) + 1
    assert labels == {"top": 1, "bot": 1}


def lattice(centres):
    """The pitch across and along of unit centres that fill a regular grid, else None."""
    points = sorted((round(x, 3), round(y, 3)) for x, y in centres)
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if points != sorted((x, y) for x in xs for y in ys):
        return None
    steps = []
    for values in (xs, ys):
        gaps = {b - a for a, b in zip(values, values[1:])}
        if len(gaps) > 1:
            return None
        steps.append(gaps.pop() if gaps else None)
    return tuple(steps)


# units on a regular pitch, the active ones centred in the array
@pytest.mark.parametrize("unit", SHAPES, ids=lambda unit: unit.name)
def test_units_on_pitch_and_centred(tmp_path, unit):
    path = capacitor_array(unit).write(tmp_path)[0]
    plates = plate_centroids(path, nets=("top", "bot") if unit.dummies else ("top",))
    active = plates["top"]
    assert active.units == unit.units
    assert active.area == pytest.approx(unit.units * unit.w * unit.l * 1e6)
    centres = list(active.centres)
    if unit.dummies:
        assert plates["bot"].units == unit.dummy_units()
        centres += plates["bot"].centres

    total_rows, total_columns = unit.grid()
    assert len(centres) == total_rows * total_columns
    pitch = lattice(centres)
    assert pitch is not None
    expected = unit.pitch()
    if total_columns > 1:
        assert pitch[0] == expected[0]
        assert pitch[0] - unit.w * 1000 >= kit.RULES["MIM.b"]
    if total_rows > 1:
        assert pitch[1] == expected[1]
        assert pitch[1] - unit.l * 1000 >= kit.RULES["MIM.b"]

    middle_x = (min(x for x, _ in centres) + max(x for x, _ in centres)) / 2
    middle_y = (min(y for _, y in centres) + max(y for _, y in centres)) / 2
    assert math.hypot(active.x - middle_x, active.y - middle_y) < 1


def test_unit_off_its_pitch_is_seen(tmp_path):
    case = tomllib.loads((CASES / "offset_capacitor.toml").read_text())
    unit = CapacitorArrayParams(**case["params"])
    assert unit.is_active(case["row"], case["column"])
    cell = capacitor_array(unit)
    pitch_x, pitch_y = unit.pitch()
    place = db.Vector(case["column"] * pitch_x, case["row"] * pitch_y)
    shift = db.Vector(*case["shift"])
    moved = [instance for instance in cell.top.each_inst() if instance.trans.disp == place]
    assert len(moved) == 1
    moved[0].transform(db.Trans(shift))
    path = write(cell.layout, tmp_path / "offset.gds")

    plates = plate_centroids(path)
    assert lattice(plates["top"].centres + plates["bot"].centres) is None
    centres = plates["bot"].centres
    middle_x = (min(x for x, _ in centres) + max(x for x, _ in centres)) / 2
    assert plates["top"].x - middle_x == pytest.approx(shift.x / unit.units)


# missing or garbled input
def test_plate_measurement_refuses_bad_input(tmp_path):
    with pytest.raises(CentroidError, match="no such GDS"):
        plate_centroids(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(CentroidError, match="not a GDS"):
        plate_centroids(garbled)

    cell = capacitor_array(params())
    text_layer = kit.layer(cell.layout, "TopMetal1.text")
    cell.top.shapes(text_layer).clear()
    unlabelled = write(cell.layout, tmp_path / "unlabelled.gds")
    with pytest.raises(CentroidError, match="no label 'top'"):
        plate_centroids(unlabelled)

    # a top label on the bottom plate's Metal5
    cell = capacitor_array(params())
    corner = cell.ports[1].box.p1 + db.Vector(300, 300)
    cell.top.shapes(kit.layer(cell.layout, "Metal5.text")).insert(db.Text("top", db.Trans(corner)))
    opened = write(cell.layout, tmp_path / "opened.gds")
    with pytest.raises(CentroidError, match="separate nets"):
        plate_centroids(opened)

    # a TopVia1 from the top plates' sheet down to the bottom plate
    cell = capacitor_array(params())
    centre = cell.ports[0].box.center()
    half = kit.RULES["TV1.a"] // 2
    cell.top.shapes(kit.layer(cell.layout, "TopVia1")).insert(db.Box(centre, centre).enlarged(half, half))
    shorted = write(cell.layout, tmp_path / "shorted.gds")
    with pytest.raises(CentroidError, match="short"):
        plate_centroids(shorted)


# value
def test_model_coefficients_are_the_kit_s():
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    corner = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", (models / "cornerCAP.lib").read_text(), re.M | re.S)
    assert corner, "no cap_typ section in cornerCAP.lib"
    area = re.search(r"cap_carea\s*=\s*(\S+)", corner.group(1))
    core = re.search(r"^\.model cmim_core C \((.*)\)", (models / "capacitors_mod.lib").read_text(), re.M)
    assert area and core
    assert "CJ=cap_carea" in core.group(1).split()
    perimeter = re.search(r"CJSW=(\S+)", core.group(1))
    assert float(area.group(1)) == AREA_CAPACITANCE
    assert float(perimeter.group(1)) == PERIMETER_CAPACITANCE


def test_value_by_hand():
    # 16 units of 7.9 um by 7.9 um: 62.41 um^2 at 1.5 fF/um^2 is 93.615 fF a unit, and the
    # 31.6 um rim at 0.04 fF/um adds 1.264 fF, so 16 x 94.879 fF = 1518.06 fF.
    assert LNA_CC.units == 16
    assert LNA_CC.capacitance() == pytest.approx(1518.06e-15, rel=1e-4)


def test_value_against_the_extracted_netlist():
    signoff, ngspice = shutil.which("signoff"), shutil.which("ngspice")
    assert signoff, "signoff is not on the PATH"
    assert ngspice, "ngspice is not on the PATH"
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"no {spiceinit}"

    # the LNA's Cc under its own name, so the catalog's extraction is left alone
    unit = CapacitorArrayParams("cap_test_cc", w=LNA_CC.w, rows=LNA_CC.rows, columns=LNA_CC.columns,
                                dummies=LNA_CC.dummies)
    work = ROOT / "build" / "test-extract" / "cap"
    shutil.rmtree(work, ignore_errors=True)
    capacitor_array(unit).write(work, work)
    config = work / "cap.toml"
    folder = work.relative_to(ROOT).as_posix()
    config.write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
        f'[library]\ncells = ["{unit.name}"]\n'
        f'layout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\n')
    extracted = ROOT / "build" / "extracted" / f"{unit.name}.spice"
    extracted.unlink(missing_ok=True)
    run = subprocess.run([signoff, "extract", str(config.relative_to(ROOT)), unit.name],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert extracted.is_file(), run.stdout + run.stderr

    # drive top, hold bot at ground, C = |I| / (2 pi f |V|) at 1 MHz
    shutil.copy(spiceinit, work / ".spiceinit")
    (work / "ac.spice").write_text(f"""* C of the extracted {unit.name}
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include {extracted}
X1 top 0 {unit.name}
V1 top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let farads = mag(i(V1)) / (2 * pi * real(frequency) * mag(v(top)))
print farads
quit
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", "ac.spice"], cwd=work, capture_output=True, text=True, timeout=60,
                         env={**os.environ, "PDK": kit.KIT})
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^farads\s*=\s*(\S+)\s*$", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    simulated = float(found.group(1))

    # The extracted wiring adds its own capacitance from top to bot and to the substrate.
    wiring = 0.0
    for line in extracted.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and "top" in words[1:3]:
            wiring += float(words[3])
    reported = unit.capacitance()
    print(f"reported {reported * 1e15:.2f} fF, simulated {simulated * 1e15:.2f} fF "
          f"({(simulated / reported - 1) * 100:+.2f} %), wiring on top {wiring * 1e15:.2f} fF")
    assert simulated == pytest.approx(reported, rel=0.10)
    assert simulated == pytest.approx(reported + wiring, rel=1e-3)
