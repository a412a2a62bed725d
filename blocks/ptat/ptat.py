"""The PTAT core of the monitor, assembled from catalog cells and two cells of loose devices."""

import sys
from pathlib import Path

from luzprim import assembly, catalog, views
from luzprim.primitives.device_rows import device_rows

PAIR_UNIT = catalog.PTAT["pair"]["unit_w"]
PAIR_L = catalog.PTAT["pair"]["l"]
MIRROR_W = catalog.PTAT["mirror"]["unit_w"]
MIRROR_L = catalog.PTAT["mirror"]["l"]

NAME = "ptat"
GENERATOR = "blocks/ptat/ptat.py"
PORTS = ("iout", "vptat", "vdd", "vss")
PINS = [("iout", "right"), ("vptat", "right"), ("vdd", "top"), ("vss", "bottom")]

# one device a unit of the schematic: name, model, drain, gate, source, body, W and L (um)
BIAS_STACK = (
    # PMOS cascode gate: a diode of an eighth of the mirror unit's W/L at half the core current,
    # which two units of the narrow device's size sink
    ("mp_pcas_diode", "sg13_hv_pmos", "pcas", "pcas", "vdd", "vdd", MIRROR_W / 8, MIRROR_L),
    ("mn_pcas_sink", "sg13_hv_nmos", "pcas", "gn", "vss", "vss", 2 * PAIR_UNIT, PAIR_L),
    # NMOS cascode gate: an eighth of a mirror unit, a sixteenth of the core current, into two
    # diodes in series
    ("mp_ncas_source", "sg13_hv_pmos", "ncas_x", "gp", "vdd", "vdd", MIRROR_W / 8, MIRROR_L),
    ("mp_ncas_source_cascode", "sg13_hv_pmos", "ncas", "pcas", "ncas_x", "vdd", 3.0, 3.0),
    ("mn_ncas_diode_upper", "sg13_hv_nmos", "ncas", "ncas", "ncas_m", "vss", 1.0, 1.0),
    ("mn_ncas_diode_lower", "sg13_hv_nmos", "ncas_m", "ncas_m", "vss", "vss", 1.0, 1.0),
    # The wide device's cascode holds its drain still as vdd moves, so iout moves by 0.04 %
    # from 3.0 to 3.6 V. Without it the drain follows the PMOS diode and iout moves by 2 %.
    ("mn_cascode", "sg13_hv_nmos", "gp", "ncas", "wide", "vss", 8.0, 1.0),
    # Start-up. The weak pull-up holds su high while the core is off, and the two switches
    # pull the mirror gate and the cascode gate low. Once the core runs, the sense device
    # sinks more than the pull-up gives and su falls to a few tens of mV.
    ("mp_pullup_1", "sg13_hv_pmos", "su_1", "vss", "vdd", "vdd", 0.3, 10.0),
    ("mp_pullup_2", "sg13_hv_pmos", "su_2", "vss", "su_1", "vdd", 0.3, 10.0),
    ("mp_pullup_3", "sg13_hv_pmos", "su", "vss", "su_2", "vdd", 0.3, 10.0),
    ("mn_start_sense", "sg13_hv_nmos", "su", "gn", "vss", "vss", 3 * PAIR_UNIT, PAIR_L),
    ("mn_start_gate", "sg13_hv_nmos", "gp", "su", "vss", "vss", 2.0, 1.0),
    ("mn_start_cascode", "sg13_hv_nmos", "pcas", "su", "vss", "vss", 2.0, 1.0),
)
WIDEST_UNIT = 8.0           # um

# cell, model and ports, the body b last
BIAS_CELLS = (
    ("ptat_bias_p", "sg13_hv_pmos", ("vdd", "vss", "gp", "pcas", "ncas", "su", "b")),
    ("ptat_bias_n", "sg13_hv_nmos", ("vss", "gn", "gp", "pcas", "ncas", "wide", "su", "b")),
)


def resistor_nets():
    """The core resistor from rs to vss, and the vptat resistor's pieces in series from vptat to vss."""
    params = next(params for params in catalog.RESISTORS if params.name == "res_ptat")
    pieces = params.letters[1:]
    joints = ["vptat"] + [f"vptat_{number}" for number in range(1, len(pieces))] + ["vss"]
    nets = {"a1": "rs", "a2": "vss", "b": "vss"}
    for index, letter in enumerate(pieces):
        nets[f"{letter.lower()}1"] = joints[index]
        nets[f"{letter.lower()}2"] = joints[index + 1]
    return nets


# instances: name, cell and the block's net on each port
# gn is the narrow diode's gate and drain, gp the PMOS mirror's gate, which the wide device's
# branch drives through its cascode, and rs the wide device's source on the core resistor.
INSTANCES = (
    ("xpair", "mir_ptat_pair", dict(dr="gn", g="gn", sr="vss", do="wide", so="rs", b="vss")),
    ("xmirror", "mir_ptat_mirror", dict(dr="gp", g="gp", gc="pcas", s="vdd", b="vdd",
                                        do1="gn", do2="iout", do3="vptat")),
    ("xres", "res_ptat", resistor_nets()),
    ("xbias_p", "ptat_bias_p", dict(vdd="vdd", vss="vss", gp="gp", pcas="pcas", ncas="ncas", su="su", b="vdd")),
    ("xbias_n", "ptat_bias_n", dict(vss="vss", gn="gn", gp="gp", pcas="pcas", ncas="ncas", wide="wide", su="su",
                                    b="vss")),
)


def bias_cells(stack=BIAS_STACK):
    """The PMOS and the NMOS cell of the loose devices."""
    generator = f"{GENERATOR} from its BIAS_STACK"
    return tuple(device_rows(name, model, ports, stack, WIDEST_UNIT, generator) for name, model, ports in BIAS_CELLS)


def cells():
    """The catalog and bias cells that the block places, by name."""
    table = catalog.builders()
    for cell in bias_cells():
        table[cell.name] = (lambda cell=cell: cell)
    return {cell: table[cell]() for cell in dict.fromkeys(cell for _name, cell, _nets in INSTANCES)}


def netlist(built):
    generator = f"{GENERATOR} from the catalog and blocks/ptat/params.toml"
    return assembly.subcircuit(NAME, PORTS, INSTANCES, built, generator)


def symbol():
    return views.symbol(NAME, PINS, GENERATOR)


def schematic(built):
    return assembly.schematic(NAME, PORTS, INSTANCES, built, GENERATOR)


def write(views_dir):
    built = cells()
    folder = Path(views_dir)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in bias_cells():
        written += cell.write(views_dir=folder)
    return written + views.write_block(folder, NAME, netlist(built), symbol(), schematic(built))


def main(argv=None):
    return views.command("python -m blocks.ptat.ptat", write, argv)


if __name__ == "__main__":
    sys.exit(main())
