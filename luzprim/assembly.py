"""A block's flat subcircuit and xschem schematic from placed cells and the nets on their ports."""

from . import views

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"


def flatten(name, cell, nets, devices):
    """The devices of one placed cell, named and wired as the extracted netlist names them.

    The cell's ports take the block's nets, and every other net takes the instance's name
    before its own (xmirror's xr becomes xmirror_xr), so one probe of an inner net reads the
    same on the schematic and after extraction.
    """
    wired = []
    for device in devices:
        nodes = tuple(nets[net] if net in nets else f"{name}_{net}" for net in device.nets)
        wired.append(views.Instance(f"{name[1:]}_{device.name}", device.model, nodes, device.params))
    return wired


def subcircuit(name, ports, instances, built, generator):
    """The block's own subcircuit, flat: every device of every placed cell.

    instances holds (instance name, cell name, nets by port), and every port of the cell
    must be wired.
    """
    devices = []
    for instance, cell, nets in instances:
        cell_ports = built[cell].port_names()
        missing = sorted(set(cell_ports) - set(nets))
        extra = sorted(set(nets) - set(cell_ports))
        if missing or extra:
            raise ValueError(f"{instance}: ports of {cell} not wired {missing}, unknown {extra}")
        devices += flatten(instance, cell, nets, built[cell].devices)
    return views.subcircuit(name, ports, devices, generator)


def pin_ends(symbol_text):
    """Each pin's end point in a symbol, by pin name."""
    ends = {}
    for line in symbol_text.splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = (float(word) for word in line.split()[2:6])
            ends[views.symbol_pins(line)[0]] = (round((x0 + x1) / 2), round((y0 + y1) / 2))
    return ends


def schematic(name, ports, instances, built, generator):
    """An xschem schematic that places the cells' symbols with net labels."""
    lines = [HEADER, f"T {{{name}: written by {generator}; do not edit}} 0 -400 0 0 0.4 0.4 {{}}"]
    labels = 0
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} {index * 120} -300 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (instance, cell, nets) in enumerate(instances):
        x, y = index % 5 * 500, index // 5 * 500
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={instance}}}")
        for pin, (pin_x, pin_y) in pin_ends(built[cell].symbol).items():
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + pin_x} {y + pin_y} 0 0 "
                         f"{{name=l{labels} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"
