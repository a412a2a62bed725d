"""A list of MOS devices of one type drawn as rows of units, one row per length."""

import math
import string
from dataclasses import dataclass

from .. import kit, views
from . import mos_array
from .mos_array import DUMMY, TRACK_PITCH, Finger, Row, nm

GENERATOR = "luzprim.primitives.device_rows"

WIDEST_UNIT = 5.0           # um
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


def split(name, w, l, model, widest_unit=WIDEST_UNIT):
    """Unit count and unit width in nm of one stack device."""
    spec = kit.device(model)
    mos_array.check_length(f"{name}: w", w, spec.w_min)
    mos_array.check_length(f"{name}: l", l, spec.l_min)
    count = math.ceil(nm(w) / nm(widest_unit))
    if nm(w) % (10 * count):
        raise ValueError(f"{name}: w = {w:g} um does not split into {count} equal units of at most "
                         f"{widest_unit:g} um on the 0.01 um grid")
    return count, nm(w) // count


def devices(stack, model, ports, widest_unit=WIDEST_UNIT):
    """The stack's devices of one model and their body net.

    Every device must sit on one body net, which becomes the port b, and a net that is
    no port must stay among the devices of this model.
    """
    kit.device(model)
    chosen = []
    bodies = {}
    for entry in stack:
        name, device_model, drain, gate, source, body, w, l = entry
        if device_model not in kit.DEVICES:
            raise ValueError(f"{name}: model {device_model!r} is neither {' nor '.join(sorted(kit.DEVICES))}")
        if device_model != model:
            continue
        count, width = split(name, w, l, device_model, widest_unit)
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


def plan(name, model, chosen):
    """Fingers, rows and the device name of each key.

    There is one row a length, the longest at the bottom, and the wider units come first
    in a row so that units of one width share diffusion. Every row is as tall as the widest
    unit of the cell, because its dummies are, so that unit must keep the latch-up distance
    in the row with the most gate tracks.
    """
    if len(chosen) > len(KEYS):
        raise ValueError(f"{name}: {len(chosen)} devices, more than the {len(KEYS)} a cell can draw")
    keys = dict(zip((device.name for device in chosen), KEYS))
    tallest = max(device.width for device in chosen)
    widest_device = next(device.name for device in chosen if device.width == tallest)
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
        limit = mos_array.width_limit(model, len(gate_nets))
        if tallest > limit:
            rule = mos_array.latchup_rule(model)
            tracks = f"{len(gate_nets)} gate track" + ("s" if len(gate_nets) > 1 else "")
            raise ValueError(f"{name}: units of {tallest / 1000:g} um ({widest_device}) are above {limit / 1000:g} um, "
                             f"the widest that the row at l = {length / 1000:g} um allows with {tracks}, beyond "
                             f"which the middle of a finger lies more than {kit.RULES[rule] / 1000:g} um from both "
                             f"tie rows (latch-up rule {rule})")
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


def device_rows(name, model, ports, stack, widest_unit=WIDEST_UNIT, generator=GENERATOR):
    """The stack's devices of one model as one cell.

    stack holds one entry per device: name, model, drain, gate, source, body, W and L (um).
    A device wider than widest_unit is drawn as the fewest equal units that fit. ports are
    the nets that leave the cell, the body b last.
    """
    chosen, supply = devices(stack, model, ports, widest_unit)
    fingers, rows, names = plan(name, model, chosen)
    inner = sorted({net for row in rows for net in row.sd_tracks + row.gate_tracks} - set(ports))
    bars = tuple(inner) + tuple(port for port in ports if port != BODY)
    layout, top, drawn = mos_array.draw_array(name, model, fingers, rows, DUMMIES, bars, ports,
                                              full_bars=True)
    instances = netlist(model, rows, fingers, names)
    pins = symbol_pins(model, chosen, supply, ports)
    return views.drawn_cell(name, layout, top, drawn, instances, pins, generator)
