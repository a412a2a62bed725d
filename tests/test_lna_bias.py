import pytest

from blocks.lna import bias
from luzprim import kit, views


PORTS = {
    "lna_bias_p": ["vdd", "pref", "pcas", "ctail", "pb", "ncas", "pcasc", "b"],
    "lna_bias_n": ["vss", "ibias", "pb", "ncas", "pcasc", "pcas", "b"],
}
MODELS = {"sg13_hv_pmos": "lna_bias_p", "sg13_hv_nmos": "lna_bias_n"}


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in bias.bias_cells()}


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


def test_every_stack_device_is_drawn_with_its_size_and_nets(cells):
    units = {}
    for cell in cells.values():
        _ports, instances = views.parse_subcircuit(cell.spice)
        for instance in instances:
            units.setdefault((cell.name, instance.name.rsplit("_", 1)[0]), []).append(instance)
    for name, model, drain, gate, source, _body, w, l in bias.BIAS_STACK:
        drawn = units.pop((MODELS[model], name))
        assert sum(microns(dict(unit.params)["w"]) for unit in drawn) == pytest.approx(w)
        for unit in drawn:
            assert unit.model == model
            assert microns(dict(unit.params)["l"]) == pytest.approx(l)
            assert dict(unit.params)["ng"] == "1"
            assert unit.nets == (drain, gate, source, "b")
    assert {device for _cell, device in units} == {"dummy"}
    assert all(set(unit.nets) == {"b"} for drawn in units.values() for unit in drawn)


def test_ports_are_the_nets_that_leave_each_cell(cells):
    assert set(cells) == set(PORTS)
    for name, cell in cells.items():
        assert cell.port_names() == PORTS[name]
        assert views.parse_subcircuit(cell.spice)[0] == PORTS[name]
        assert views.symbol_pins(cell.symbol) == PORTS[name]
        labels = set()
        for layer in ("Metal1.text", "Metal3.text"):
            for shape in cell.top.shapes(kit.layer(cell.layout, layer)).each():
                labels.add(shape.text.string)
        assert labels == set(PORTS[name])


def changed(name, **changes):
    fields = ("name", "model", "drain", "gate", "source", "body", "w", "l")
    stack = []
    for entry in bias.BIAS_STACK:
        if entry[0] == name:
            entry = tuple(changes.get(field, value) for field, value in zip(fields, entry))
        stack.append(entry)
    return tuple(stack)


@pytest.mark.parametrize("stack, device, reason", [
    (changed("mp_pcasc_source", model="sg13_lv_pmos"), "mp_pcasc_source", "sg13_lv_pmos"),
    (changed("mp_cmfb_tail", w=20.01), "mp_cmfb_tail", "5 equal units of at most 5 um"),
    (changed("mn_pcasc_diode", w=5.01), "mn_pcasc_diode", "2 equal units of at most 5 um"),
    (changed("mn_ncas_diode", l=0.44), "mn_ncas_diode", "0.45 um"),
    (changed("mn_pcasc_diode", drain="pcasc_x"), "mn_pcasc_diode", "pcasc_x"),
])
def test_a_stack_the_cells_cannot_draw_is_refused(stack, device, reason):
    with pytest.raises(ValueError) as error:
        bias.bias_cells(stack)
    assert str(error.value).startswith(f"{device}:")
    assert reason in str(error.value)


# units of at most 5 um, so the cells stay low enough to stack beside the tail mirror
def test_the_widest_unit_is_5_um_and_the_views_name_the_stack(cells):
    for cell in cells.values():
        _ports, instances = views.parse_subcircuit(cell.spice)
        assert max(microns(dict(instance.params)["w"]) for instance in instances) == 5.0
        assert cell.spice.startswith(f"* {cell.name}: written by blocks/lna/bias.py from its BIAS_STACK; do not edit")

