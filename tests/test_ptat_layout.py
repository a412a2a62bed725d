import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from blocks.ptat import layout as block
from blocks.ptat import ptat
from luzprim import kit, rings

ROOT = Path(__file__).parent.parent
RINGS = ROOT / "blocks" / "ptat" / "rings.toml"
LIMITS = ROOT / "signoff" / "ptat.limits.toml"
FAULTS = ROOT / "tests" / "faults"
PATCHES = ("core_resistor_short.patch", "core_resistor_short_layout.patch", "startup_removed.patch")


@pytest.fixture(scope="module")
def built():
    return ptat.cells()


@pytest.fixture(scope="module")
def drawn(built):
    return block.layout(built)


@pytest.fixture(scope="module")
def gds_dir(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptat_gds")
    layout, _top, _ports = drawn
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(folder / f"{block.NAME}.gds"), options)
    return folder


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(kit.layer(layout, name)))


# ports and area

def test_layout_labels_every_port_in_the_top_cell(drawn):
    layout, top, ports = drawn
    assert [port.name for port in ports] == list(ptat.PORTS)
    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        index = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        if index is not None:
            for shape in top.shapes(index).each():
                labels[shape.text.string] = (metal, shape.text.trans.disp.to_p())
    assert set(labels) == set(ptat.PORTS)
    for name, (metal, point) in labels.items():
        assert flat(layout, top, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))), name


def test_area_is_within_the_row(drawn):
    _layout, top, _ports = drawn
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "area")
    box = top.dbbox()
    print(f"ptat: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")
    assert box.width() * box.height() <= limit


def test_core_holds_every_instance_once(drawn):
    _layout, top, _ports = drawn
    [core] = list(top.each_inst())
    assert core.cell.name == block.CORE
    placed = sorted(instance.cell.name for instance in core.cell.each_inst())
    assert placed == sorted(cell for _name, cell, _nets in ptat.INSTANCES)


# guard ring

def test_layout_draws_every_listed_ring():
    listed = {(entry["cell"], entry["protects"], entry["kind"], entry["net"])
              for entry in tomllib.loads(RINGS.read_text())["ring"]}
    assert listed == {(block.NAME, *ring) for ring in block.RINGS}


def test_every_listed_ring_closes_in_the_drawn_layout(gds_dir):
    for ring in rings.read_list(RINGS):
        verdict = rings.judge(ring, gds_dir)
        assert verdict.passed, verdict.text


# The planted core resistor short draws a Metal1 strap over both heads of the resistor's
# unit on a2, and drops the unit's inner net onto a2 in the netlist.

def core_unit(built):
    resistor = built["res_ptat"]
    end = next(entry.box for entry in resistor.ports if entry.name == "a2")
    bodies = db.Region(resistor.top.begin_shapes_rec(kit.layer(resistor.layout, "PolyRes")))
    [body] = [shape.bbox() for shape in bodies.each() if shape.bbox().left <= end.center().x <= shape.bbox().right]
    metal = db.Region(resistor.top.begin_shapes_rec(kit.layer(resistor.layout, "Metal1"))).merged()
    heads = [shape.bbox() for shape in metal.each()
             if body.left <= shape.bbox().left and shape.bbox().right <= body.right]
    return body, heads


def test_core_unit_has_two_heads_at_its_ends(built):
    body, heads = core_unit(built)
    assert len(heads) == 2
    low, high = sorted(heads, key=lambda head: head.bottom)
    assert low.top < body.bottom and high.bottom > body.top


def test_strap_over_the_core_unit_clears_other_metal1(built, drawn):
    layout, top, _ports = drawn
    _body, heads = core_unit(built)
    [core] = list(top.each_inst())
    turn = next(instance.trans for instance in core.cell.each_inst() if instance.cell.name == "res_ptat")
    strap = (heads[0] + heads[1]).transformed(turn)
    others = flat(layout, top, "Metal1").merged() - db.Region([head.transformed(turn) for head in heads])
    space = kit.RULES["M1.e"]
    assert (others & db.Region(strap.enlarged(space, space))).is_empty()


def test_core_unit_in_the_netlist_joins_a2_to_an_inner_net(built):
    resistor = built["res_ptat"]
    unit = next(device for device in resistor.devices if device.name == "RA2")
    inner = [net for net in unit.nets if net not in resistor.port_names()]
    assert "a2" in unit.nets and len(inner) == 1
    nets = next(wired for name, _cell, wired in ptat.INSTANCES if name == "xres")
    assert nets["a2"] == "vss"


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_to_the_block(patch, tmp_path):
    shutil.copytree(ROOT / "blocks", tmp_path / "blocks")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
