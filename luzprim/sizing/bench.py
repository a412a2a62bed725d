"""The LNA half circuit of a sizing, simulated in ngspice with the kit's models."""

from .. import ngspice
from . import lna

FIGURES = ("gm1", "gm5", "gain_db", "bw_mhz", "vn_1m", "vx", "vs")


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
    try:
        return ngspice.run(deck(sizing, corner), folder, f"half_circuit_{corner[0]}", FIGURES)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error
