"""The LNA's bias stack drawn as one PMOS cell and one NMOS cell."""

import argparse
import math
import string
import sys
from dataclasses import dataclass
from pathlib import Path

from luzprim import kit, views
from luzprim.primitives import mos_array
from luzprim.primitives.mos_array import DUMMY, TRACK_PITCH, Finger, Row, nm

GENERATOR = "blocks/lna/bias.py"

# one device a unit of the schematic: name, model, drain, gate, source, body, W and L (um)
BIAS_STACK = (
    # CMFB tail, one unit of the tail mirror
    ("mp_cmfb_tail", "sg13_hv_pmos", "ctail_x", "pref", "vdd", "vdd", 20.0, 1.0),
    ("mp_cmfb_tail_cascode", "sg13_hv_pmos", "ctail", "pcas", "ctail_x", "vdd", 20.0, 0.5),
    # The NMOS cascode gate comes straight from ibias through a simple NMOS and PMOS
    # mirror, not from the cascoded mirrors it biases, so the bias has no zero-current state.
    ("mn_pb_sink", "sg13_hv_nmos", "pb", "ibias", "vss", "vss", 5.0, 2.0),
    ("mp_pb_diode", "sg13_hv_pmos", "pb", "pb", "vdd", "vdd", 4.0, 1.0),
    ("mp_ncas_source", "sg13_hv_pmos", "ncas", "pb", "vdd", "vdd", 4.0, 1.0),
    ("mn_ncas_diode", "sg13_hv_nmos", "ncas", "ncas", "vss", "vss", 2.0, 2.0),
    # input cascode gate: a quarter unit of the tail mirror into an NMOS diode
    ("mp_pcasc_source", "sg13_hv_pmos", "pcasc_x", "pref", "vdd", "vdd", 5.0, 1.0),
    ("mp_pcasc_source_cascode", "sg13_hv_pmos", "pcasc", "pcas", "pcasc_x", "vdd", 5.0, 0.5),
    ("mn_pcasc_diode", "sg13_hv_nmos", "pcasc", "pcasc", "vss", "vss", 6.0, 1.0),
    # tail cascode gate: two units of the NMOS bias mirror sink a PMOS diode's current
    ("mn_pcas_sink1", "sg13_hv_nmos", "pcas_x1", "ibias", "vss", "vss", 5.0, 2.0),
    ("mn_pcas_sink1_cascode", "sg13_hv_nmos", "pcas", "ncas", "pcas_x1", "vss", 5.0, 1.0),
    ("mn_pcas_sink2", "sg13_hv_nmos", "pcas_x2", "ibias", "vss", "vss", 5.0, 2.0),
    ("mn_pcas_sink2_cascode", "sg13_hv_nmos", "pcas", "ncas", "pcas_x2", "vss", 5.0, 1.0),
    ("mp_pcas_diode", "sg13_hv_pmos", "pcas", "pcas", "vdd", "vdd", 2.0, 1.0),
)

# A wider device is drawn as the fewest equal units of at most this width, which keeps the
# cells low enough to stack beside the tail mirror.
WIDEST_UNIT = 5.0           # um

# cell, model and ports, the body b last
CELLS = (
    ("lna_bias_p", "sg13_hv_pmos", ("vdd", "pref", "pcas", "ctail", "pb", "ncas", "pcasc", "b")),
    ("lna_bias_n", "sg13_hv_nmos", ("vss", "ibias", "pb", "ncas", "pcasc", "pcas", "b")),
)
BODY = "b"
DUMMIES = 1

# one letter a device in the row patterns
KEYS = "".join(letter for letter in string.ascii_uppercase + string.ascii_lowercase if letter != DUMMY)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    units: int
    width: int              # of one unit, nm
    length: int             # nm


def split(name, w, l, model):
    """Unit count and unit width in nm of one stack device."""
    spec = kit.device(model)
    mos_array.check_length(f"{name}: w", w, spec.w_min)
    mos_array.check_length(f"{name}: l", l, spec.l_min)
    count = math.ceil(nm(w) / nm(WIDEST_UNIT))
    if nm(w) % (10 * count):
        raise ValueError(f"{name}: w = {w:g} um does not split into {count} equal units of at most "
                         f"{WIDEST_UNIT:g} um on the 0.01 um grid")
    return count, nm(w) // count


def devices(stack, model, ports):
    """The stack's devices of one model and their body net.

    Every device must sit on one body net, which becomes the port b, and a net that is
    no port must stay among the devices of this model.
    """
    models = {cell_model for _cell, cell_model, _ports in CELLS}
    chosen = []
    bodies = {}
    for entry in stack:
        name, device_model, drain, gate, source, body, w, l = entry
        if device_model not in models:
            raise ValueError(f"{name}: model {device_model!r} is neither {' nor '.join(sorted(models))}")
        if device_model != model:
            continue
        count, width = split(name, w, l, device_model)
        bodies.setdefault(body, name)
        chosen.append(Device(name, drain, gate, source, count, width, nm(l)))
    if len(bodies) > 1:
        raise ValueError(f"{list(bodies.values())[-1]}: body on {list(bodies)[-1]}, where the other "
                         f"{model} devices sit on {list(bodies)[0]}, and the cell has one body port")
    if not chosen:
        raise ValueError(f"the stack holds no {model} device")

    own = {net for device in chosen for net in (device.drain, device.gate, device.source)}
    for name, device_model, drain, gate, source, _body, _w, _l in stack:
        if device_model == model:
            continue
        for net in (drain, gate, source):
            if net in own and net not in ports:
                raise ValueError(f"{name}: net {net} leaves the {model} devices but is no port of their cell")
    missing = [port for port in ports if port != BODY and port not in own]
    if missing:
        raise ValueError(f"ports {missing} touch no {model} device of the stack")
    return chosen, next(iter(bodies))


def track_order(nets, narrowest):
    """Source and drain tracks bottom to top, the nets of the narrowest fingers nearest the centre."""
    centre = (len(nets) - 1) / 2
    places = sorted(range(len(nets)), key=lambda place: (abs(place - centre), place))
    ranked = sorted(nets, key=lambda net: narrowest[net])
    order = [None] * len(nets)
    for place, net in zip(places, ranked):
        order[place] = net
    return tuple(order)


def plan(name, chosen):
    """Fingers, rows and the device name of each key.

    There is one row a length, the longest at the bottom, and the wider units come first
    in a row so that units of one width share diffusion.
    """
    if len(chosen) > len(KEYS):
        raise ValueError(f"{name}: {len(chosen)} devices, more than the {len(KEYS)} a cell can draw")
    keys = dict(zip((device.name for device in chosen), KEYS))
    tallest = max(device.width for device in chosen)
    fingers = {DUMMY: Finger(BODY, BODY, BODY, tallest)}
    for device in chosen:
        fingers[keys[device.name]] = Finger(device.drain, device.gate, device.source, device.width)

    rows = []
    for length in sorted({device.length for device in chosen}, reverse=True):
        members = [device for device in chosen if device.length == length]
        members.sort(key=lambda device: -device.width)
        pattern = "".join(keys[device.name] * device.units for device in members)
        narrowest = {}
        for device in members:
            for net in (device.source, device.drain):
                narrowest[net] = min(device.width, narrowest.get(net, device.width))
        sd_nets = track_order(list(narrowest), narrowest)
        if len(sd_nets) * TRACK_PITCH > tallest:
            raise ValueError(f"{name}: the row at l = {length / 1000:g} um needs {len(sd_nets)} source and drain "
                             f"tracks, {len(sd_nets) * TRACK_PITCH / 1000:g} um, over units of "
                             f"{tallest / 1000:g} um")
        gate_nets = tuple(dict.fromkeys(device.gate for device in members))
        rows.append(Row(pattern, length, sd_nets, gate_nets))
    return fingers, rows, {key: device_name for device_name, key in keys.items()}


def netlist(model, rows, fingers, names):
    """One device a drawn unit, named after its stack device, and the dummies with every terminal on b."""
    instances = []
    count = {}
    for row in rows:
        for key in [DUMMY] * DUMMIES + list(row.pattern) + [DUMMY] * DUMMIES:
            finger = fingers[key]
            prefix = "dummy" if key == DUMMY else names[key]
            count[prefix] = count.get(prefix, 0) + 1
            instances.append(views.mos(f"{prefix}_{count[prefix]}", model, finger.drain, finger.gate,
                                       finger.source, BODY, finger.width, row.length))
    return instances


def symbol_pins(model, chosen, supply, ports):
    """The supply on its rail side, b at the bottom, gate-only nets on the left and the rest on the right."""
    channel = {net for device in chosen for net in (device.drain, device.source)}
    supply_side = "top" if kit.device(model).well == "nwell" else "bottom"
    pins = []
    for port in ports:
        if port == BODY:
            side = "bottom"
        elif port == supply:
            side = supply_side
        else:
            side = "right" if port in channel else "left"
        pins.append((port, side))
    return pins


def bias_cell(name, model, ports, stack):
    chosen, supply = devices(stack, model, ports)
    fingers, rows, names = plan(name, chosen)
    inner = sorted({net for row in rows for net in row.sd_tracks + row.gate_tracks} - set(ports))
    bars = tuple(inner) + tuple(port for port in ports if port != BODY)
    layout, top, drawn = mos_array.draw_array(name, model, fingers, rows, DUMMIES, bars, ports,
                                              full_bars=True)
    instances = netlist(model, rows, fingers, names)
    generator = f"{GENERATOR} from its BIAS_STACK"
    pins = symbol_pins(model, chosen, supply, ports)
    return views.drawn_cell(name, layout, top, drawn, instances, pins, generator)


def bias_cells(stack=BIAS_STACK):
    """The PMOS and the NMOS cell of the bias stack."""
    return tuple(bias_cell(name, model, ports, stack) for name, model, ports in CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.lna.bias")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--views", required=True)
    arguments = parser.parse_args(argv)
    for cell in bias_cells():
        for path in cell.write(arguments.gds, arguments.views):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
