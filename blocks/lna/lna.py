"""The differential LNA, assembled from the primitive cells and its bias stack."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from luzprim import catalog, views  # noqa: E402

NAME = "lna"
GENERATOR = "blocks/lna/lna.py"
PORTS = ("inp", "inn", "outp", "outn", "vocm", "ibias", "vdd", "vss")
PINS = [("inp", "left"), ("inn", "left"), ("outp", "right"), ("outn", "right"), ("vocm", "left"),
        ("ibias", "left"), ("vdd", "top"), ("vss", "bottom")]

# Primitive instances: name, cell, and the LNA net on each of the cell's ports. Side A of
# the input pair takes inp, so its drain side drives outn.
INSTANCES = (
    ("xinput", "dp_pmos_input", dict(da="xa", db="xb", ga="inp", gb="inn", s="tail", b="vdd")),
    # the cascodes' well sits on the tail, which keeps their body effect small
    ("xcascode", "dp_pmos_cascode", dict(da="outn", db="outp", ga="pcasc", gb="pcasc", sa="xa", sb="xb", b="tail")),
    ("xload", "dp_nmos_load", dict(da="outn", db="outp", ga="gl", gb="gl", s="vss", b="vss")),
    ("xsense", "res_lna_sense", dict(a1="outn", a2="sense", b1="outp", b2="sense", b="vss")),
    ("xcc", "cap_lna_cc", dict(top="gl", bot="sense")),
    ("xtail", "mir_pmos_tail", dict(dr="pref", do="tail", g="pref", gc="pcas", s="vdd", b="vdd")),
    ("xbias", "mir_nmos_bias", dict(dr="ibias", do="pref", g="ibias", gc="ncas", s="vss", b="vss")),
    ("xcmfb", "dp_pmos_cmfb", dict(da="cmd", db="gl", ga="sense", gb="vocm", s="ctail", b="vdd")),
    ("xcmfb_load", "mir_nmos_cmfb", dict(dr="cmd", do="gl", g="cmd", gc="ncas", s="vss", b="vss")),
)

# Bias stack, one device a unit: name, model, drain, gate, source, body, W and L (um)
BIAS_STACK = (
    # CMFB tail, one unit of the tail mirror
    ("mpc", "sg13_hv_pmos", "ctail_x", "pref", "vdd", "vdd", 20.0, 1.0),
    ("mpc_cas", "sg13_hv_pmos", "ctail", "pcas", "ctail_x", "vdd", 20.0, 0.5),
    # The NMOS cascode gate comes straight from ibias through a simple NMOS and PMOS
    # mirror, not from the cascoded mirrors it biases, so the bias has no zero-current state.
    ("mns", "sg13_hv_nmos", "pb", "ibias", "vss", "vss", 5.0, 2.0),
    ("mpb", "sg13_hv_pmos", "pb", "pb", "vdd", "vdd", 4.0, 1.0),
    ("mpn", "sg13_hv_pmos", "ncas", "pb", "vdd", "vdd", 4.0, 1.0),
    ("mnn", "sg13_hv_nmos", "ncas", "ncas", "vss", "vss", 2.0, 2.0),
    # a quarter unit of the tail mirror feeds the input cascodes' gate diode
    ("mpq", "sg13_hv_pmos", "pcasc_x", "pref", "vdd", "vdd", 5.0, 1.0),
    ("mpq_cas", "sg13_hv_pmos", "pcasc", "pcas", "pcasc_x", "vdd", 5.0, 0.5),
    ("mnq", "sg13_hv_nmos", "pcasc", "pcasc", "vss", "vss", 6.0, 1.0),
    # two units of the NMOS bias mirror sink the PMOS cascode diode's current
    ("mnp1", "sg13_hv_nmos", "pcas_x1", "ibias", "vss", "vss", 5.0, 2.0),
    ("mnp1_cas", "sg13_hv_nmos", "pcas", "ncas", "pcas_x1", "vss", 5.0, 1.0),
    ("mnp2", "sg13_hv_nmos", "pcas_x2", "ibias", "vss", "vss", 5.0, 2.0),
    ("mnp2_cas", "sg13_hv_nmos", "pcas", "ncas", "pcas_x2", "vss", 5.0, 1.0),
    ("mpp", "sg13_hv_pmos", "pcas", "pcas", "vdd", "vdd", 2.0, 1.0),
)


def cells():
    """The primitive cells that the LNA places, by name."""
    table = catalog.builders()
    return {cell: table[cell]() for cell in dict.fromkeys(cell for _name, cell, _nets in INSTANCES)}


def subcircuit(built):
    """The LNA's own subcircuit: the primitive instances and one device a bias-stack unit."""
    instances = []
    for name, cell, nets in INSTANCES:
        ports = built[cell].port_names()
        missing = sorted(set(ports) - set(nets))
        extra = sorted(set(nets) - set(ports))
        if missing or extra:
            raise ValueError(f"{name}: ports of {cell} not wired {missing}, unknown {extra}")
        # the writer puts back the leading x of the name
        instances.append(views.Instance(name[1:], cell, tuple(nets[port] for port in ports), ()))
    for name, model, drain, gate, source, body, w, l in BIAS_STACK:
        instances.append(views.mos(name, model, drain, gate, source, body, round(w * 1000), round(l * 1000)))
    generator = f"{GENERATOR} from the catalog and blocks/lna/params.toml"
    return views.subcircuit(NAME, PORTS, instances, generator)


def netlist(built):
    """The LNA with every primitive subcircuit it uses, in one file, the LNA's header first."""
    own = subcircuit(built).splitlines()
    parts = own[:1]
    for cell in built.values():
        parts += [line for line in cell.spice.splitlines() if not line.startswith("* ")]
    return "\n".join(parts + own[1:]) + "\n"


def symbol():
    return views.symbol(NAME, PINS, GENERATOR)


# pin ends of the kit's HV MOS symbols, placed unrotated
MOS_PINS = {
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"


def _pin_ends(symbol_text):
    ends = {}
    for line in symbol_text.splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = (float(word) for word in line.split()[2:6])
            ends[views.symbol_pins(line)[0]] = (round((x0 + x1) / 2), round((y0 + y1) / 2))
    return ends


def schematic(built):
    """An xschem schematic that places the primitive symbols and the bias stack with net labels."""
    lines = [HEADER, f"T {{{NAME}: written by {GENERATOR}; do not edit}} 0 -400 0 0 0.4 0.4 {{}}"]
    labels = 0

    def label(x, y, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")

    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} {index * 120} -300 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (name, cell, nets) in enumerate(INSTANCES):
        x, y = index % 5 * 500, index // 5 * 500
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (pin_x, pin_y) in _pin_ends(built[cell].symbol).items():
            label(x + pin_x, y + pin_y, nets[pin])
    for index, (name, model, drain, gate, source, body, w, l) in enumerate(BIAS_STACK):
        x, y = index * 200, 1200
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={w:g}u\nng=1\nm=1\n"
                     f"model={model}\nspiceprefix=X\n}}")
        for pin, net in zip("dgsb", (drain, gate, source, body)):
            pin_x, pin_y = MOS_PINS[model][pin]
            label(x + pin_x, y + pin_y, net)
    return "\n".join(lines) + "\n"


def write(views_dir):
    built = cells()
    folder = Path(views_dir)
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{NAME}.spice"
    spice.write_text(netlist(built))
    sym = folder / f"{NAME}.sym"
    sym.write_text(symbol())
    sch = folder / f"{NAME}.sch"
    sch.write_text(schematic(built))
    return [spice, sym, sch]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/lna/lna.py")
    parser.add_argument("--views", default="build/views")
    arguments = parser.parse_args(argv)
    for path in write(arguments.views):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
