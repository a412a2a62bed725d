"""SPICE subcircuit and xschem symbol writers."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from .cell import Cell

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    params: tuple       # (name, value) pairs, in the order the kit's LVS expects


def microns(nm):
    return f"{nm / 1000:g}u"


def mos(name, model, drain, gate, source, body, w_nm, l_nm):
    return Instance(name, model, (drain, gate, source, body),
                    (("w", microns(w_nm)), ("l", microns(l_nm)), ("ng", "1"), ("m", "1")))


def subcircuit(name, ports, instances, generator):
    lines = [f"* {name}: written by {generator}; do not edit", f".subckt {name} {' '.join(ports)}"]
    for instance in instances:
        params = " ".join(f"{key}={value}" for key, value in instance.params)
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.model} {params}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def parse_subcircuit(text):
    """Ports and instances of the first subcircuit in a SPICE text."""
    ports = None
    instances = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ValueError(f"line {number}: a second .subckt before .ends")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            ports = words[2:]
        elif head == ".ends":
            if ports is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            return ports, instances
        elif head.startswith("x"):
            if ports is None:
                raise ValueError(f"line {number}: an instance outside .subckt")
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) < 2:
                raise ValueError(f"line {number}: instance {words[0]} has no model")
            instances.append(Instance(words[0][1:], nets[-1], tuple(nets[:-1]), tuple(params.items())))
        else:
            raise ValueError(f"line {number}: cannot read {line!r}")
    raise ValueError("no complete .subckt in the text")


# Symbol pin sides
SIDES = ("left", "right", "top", "bottom")


def symbol(name, pins, generator):
    """An xschem symbol with one pin per port, in the subcircuit's port order.

    pins is a list of (name, side) pairs, side one of SIDES.
    """
    grouped = {side: [pin for pin, pin_side in pins if pin_side == side] for side in SIDES}
    unknown = [pin for pin, side in pins if side not in SIDES]
    if unknown:
        raise ValueError(f"pins {unknown} have no side")
    half_width = 60 + 20 * max(len(grouped["top"]), len(grouped["bottom"]))
    half_height = 40 + 20 * max(len(grouped["left"]), len(grouped["right"]))

    lines = [
        f"v {{{XSCHEM_VERSION} * {name}: written by {generator}; do not edit}}",
        "G {}",
        "K {type=subcircuit",
        'format="@spiceprefix@name @pinlist @symname"',
        # the netlist includes the generated subcircuit found beside the symbol
        f'spice_sym_def="tcleval(.include [abs_sym_path {name}.spice])"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} "
        f"{-half_width} {half_height} {-half_width} {-half_height} {{}}",
    ]

    def spread(count, half):
        step = 2 * half / (count + 1)
        return [round((-half + step * (i + 1)) / 10) * 10 for i in range(count)]

    position = {}
    for pin, y in zip(grouped["left"], spread(len(grouped["left"]), half_height)):
        position[pin] = (-half_width - 20, y, -half_width, y, "left")
    for pin, y in zip(grouped["right"], spread(len(grouped["right"]), half_height)):
        position[pin] = (half_width + 20, y, half_width, y, "right")
    for pin, x in zip(grouped["top"], spread(len(grouped["top"]), half_width)):
        position[pin] = (x, -half_height - 20, x, -half_height, "top")
    for pin, x in zip(grouped["bottom"], spread(len(grouped["bottom"]), half_width)):
        position[pin] = (x, half_height + 20, x, half_height, "bottom")

    for pin, _side in pins:
        x_end, y_end, x_body, y_body, side = position[pin]
        lines.append(f"L 4 {x_end} {y_end} {x_body} {y_body} {{}}")
        lines.append(f"B 5 {x_end - 2.5} {y_end - 2.5} {x_end + 2.5} {y_end + 2.5} {{name={pin} dir=inout}}")
        if side == "left":
            lines.append(f"T {{{pin}}} {x_body + 5} {y_body - 6} 0 0 0.15 0.15 {{}}")
        elif side == "right":
            lines.append(f"T {{{pin}}} {x_body - 5} {y_body - 6} 0 1 0.15 0.15 {{}}")
        elif side == "top":
            lines.append(f"T {{{pin}}} {x_body - 6} {y_body + 5} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{pin}}} {x_body - 6} {y_body - 17} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} {-half_width + 5} {-half_height - 30} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} {-half_width + 5} {half_height + 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """Pin names of an xschem symbol, in file order."""
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            attributes = line[line.index("{") + 1:line.rindex("}")]
            for word in attributes.split():
                if word.startswith("name="):
                    pins.append(word[5:])
    return pins


def drawn_cell(name, layout, top, ports, instances, pins, generator):
    """A Cell whose subcircuit and symbol both take the port order of pins."""
    names = [pin for pin, _side in pins]
    return Cell(name=name, layout=layout, top=top, ports=ports,
                spice=subcircuit(name, names, instances, generator),
                symbol=symbol(name, pins, generator), devices=instances)


def write_block(folder, name, spice, symbol, schematic):
    """A block's subcircuit, symbol and schematic as folder/name.spice, .sym and .sch."""
    written = []
    for suffix, text in ((".spice", spice), (".sym", symbol), (".sch", schematic)):
        path = Path(folder) / f"{name}{suffix}"
        path.write_text(text)
        written.append(path)
    return written


def command(prog, write, argv=None):
    """The command line of a block's view writer: write(views folder) and print what it wrote."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--views", default="build/views")
    arguments = parser.parse_args(argv)
    for path in write(arguments.views):
        print(path)
    return 0
