"""The LNA's bias stack drawn as one PMOS cell and one NMOS cell."""

import argparse
import sys

from luzprim.primitives.device_rows import device_rows

GENERATOR = "blocks/lna/bias.py from its BIAS_STACK"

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


def bias_cells(stack=BIAS_STACK):
    """The PMOS and the NMOS cell of the bias stack."""
    return tuple(device_rows(name, model, ports, stack, WIDEST_UNIT, GENERATOR) for name, model, ports in CELLS)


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
