"""The LNA half circuit of a sizing, simulated in ngspice with the kit's models."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import lna

TIMEOUT = 300       # seconds for one run
FIGURES = ("gm1", "gm5", "gain_db", "bw_mhz", "vn_1m", "vx", "vs")
LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


class BenchError(RuntimeError):
    pass


def deck(sizing, corner):
    """An ngspice deck of the half circuit at one corner of the specification."""
    name, process, vdd, temp, res = corner
    resistor = sizing.resistor
    return f"""* LNA half circuit of the sizing, corner {name}
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib res_{res}
.temp {temp}
vdd vdd 0 {vdd}
vin g1 0 dc {lna.VICM} ac 1
vocm vocm 0 {lna.VOCM}

* half the tail, the input device and its cascode, bodies on vdd; the shared source is
* a virtual ground for the differential signal, so a large capacitor holds it at AC
itail vdd s {sizing.tail_nominal / 2}
csource s 0 1
xm1 x g1 s vdd {lna.INPUT['device']} w={sizing.input_unit_w}u l={sizing.input_l}u ng=1 m={sizing.input_units}
xm3 out g3 x vdd {lna.CASCODE['device']} w={sizing.cascode_unit_w}u l={sizing.cascode_l}u ng=1 m={sizing.cascode_units}
xm5 out g5 0 0 {lna.LOAD['device']} w={sizing.load_unit_w}u l={sizing.load_l}u ng=1 m={sizing.load_units}

* sense resistor to the virtual ground, and half the differential load
xr1 out r1 0 rppd w={resistor.w}u l={resistor.l}u b=0 m=1
xr2 r1 vocm 0 rppd w={resistor.w}u l={resistor.l}u b=0 m=1
cload out 0 {2 * lna.LOAD_DIFFERENTIAL + lna.WIRING}

* Slow servos set the load gate so the output sits at vocm, and the cascode gate so the
* input device keeps {lna.INPUT['vds']} V. Their inductors open the loops above a few hertz.
eload sl 0 out vocm 1000
lload sl g5 1e6
cload_servo g5 0 1
vdrop s s_low {lna.INPUT['vds']}
ecascode sc 0 x s_low -1000
lcascode sc g3 1e6
ccascode g3 0 1

.control
set num_threads=1
op
let vx = v(x)
let vs = v(s)
let gm1 = @n.xm1.n{lna.INPUT['device']}[gm]
let gm5 = @n.xm5.n{lna.LOAD['device']}[gm]
print vx vs gm1 gm5
ac dec 100 10k 1G
meas ac gain_db find vdb(out) at=1e6
let target = gain_db - 3
meas ac bw_hz when vdb(out)=target fall=1
let bw_mhz = bw_hz / 1e6
print gain_db bw_mhz
noise v(out) vin lin 2 1e6 2e6
setplot noise1
let vn_1m = inoise_spectrum[0] * sqrt(2) * 1e9
print vn_1m
.endc
.end
"""


def run(sizing, corner, folder):
    """Simulate the half circuit at one corner; returns the printed figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no .spiceinit at {spiceinit}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / f"half_circuit_{corner[0]}.sp"
    path.write_text(deck(sizing, corner))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path}: ngspice took over {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{path}: ngspice failed (exit {result.returncode})\n" + "\n".join(errors or [output[-2000:]]))

    figures = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{path}: ngspice printed no {', '.join(missing)}")
    return figures
