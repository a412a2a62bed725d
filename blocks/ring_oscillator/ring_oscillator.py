"""The ring-oscillator process probe: a NAND and inverters in a ring, and a buffer onto probe."""

import sys
import tomllib
from pathlib import Path

from luzprim import assembly, views
from luzprim.primitives.stage_rows import Stage, StageRowsParams, stage_rows

ROOT = Path(__file__).resolve().parents[2]
PARAMS = ROOT / "blocks" / "ring_oscillator" / "params.toml"

NAME = "ring_oscillator"
STAGES_CELL = "ring_oscillator_stages"
GENERATOR = "blocks/ring_oscillator/ring_oscillator.py"
PORTS = ("en", "probe", "vdd", "vss")
PINS = [("en", "left"), ("probe", "right"), ("vdd", "top"), ("vss", "bottom")]


def ring_node(number):
    return f"ring_{number}"


def stages(sizes):
    """The NAND, the inverters of the ring and the buffer, left to right as they are drawn.

    The ring's last node feeds the NAND's device at vss and the buffer, so with en low the
    NAND holds ring_1 high and every node of the ring rests at a rail.
    """
    count = sizes["ring"]["stages"]
    if not isinstance(count, int) or count < 3 or count % 2 == 0:
        raise ValueError(f"ring.stages: {count!r} is not an odd count of at least 3")
    last = ring_node(count)
    chain = [Stage("nand", "nand", (last, "en"), ring_node(1))]
    chain += [Stage(f"inverter_{number}", "inverter", (ring_node(number - 1),), ring_node(number))
              for number in range(2, count + 1)]
    fingers = sizes["buffer"]["fingers"]
    if not fingers:
        raise ValueError("buffer.fingers: the buffer needs at least one inverter")
    nets = [last] + [f"buffer_{number}" for number in range(1, len(fingers))] + ["probe"]
    chain += [Stage(f"buffer_{number}", "inverter", (nets[number - 1],), nets[number], count)
              for number, count in enumerate(fingers, 1)]
    return tuple(chain)


def params(path=PARAMS):
    sizes = tomllib.loads(Path(path).read_text())
    ring = sizes["ring"]
    return StageRowsParams(STAGES_CELL, stages(sizes), PORTS, wn=ring["wn"], wp=ring["wp"], l=ring["l"])


def stages_cell(path=PARAMS):
    return stage_rows(params(path), f"luzprim.primitives.stage_rows from {GENERATOR} and its params.toml")


INSTANCES = (("xstages", STAGES_CELL, {port: port for port in PORTS}),)


def netlist(built):
    return assembly.subcircuit(NAME, PORTS, INSTANCES, built, f"{GENERATOR} from blocks/ring_oscillator/params.toml")


def symbol():
    return views.symbol(NAME, PINS, GENERATOR)


def schematic(built):
    return assembly.schematic(NAME, PORTS, INSTANCES, built, GENERATOR)


def write(views_dir):
    cell = stages_cell()
    built = {STAGES_CELL: cell}
    folder = Path(views_dir)
    folder.mkdir(parents=True, exist_ok=True)
    written = cell.write(views_dir=folder)
    return written + views.write_block(folder, NAME, netlist(built), symbol(), schematic(built))


def main(argv=None):
    return views.command("python -m blocks.ring_oscillator.ring_oscillator", write, argv)


if __name__ == "__main__":
    sys.exit(main())
