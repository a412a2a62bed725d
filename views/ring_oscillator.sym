v {xschem version=3.4.7 file_version=1.2 * ring_oscillator: written by blocks/ring_oscillator/ring_oscillator.py; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path ring_oscillator.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=inout}
T {en} -75 -6 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=probe dir=inout}
T {probe} 75 -6 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} -6 -55 0 0 0.15 0.15 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -6 43 0 0 0.15 0.15 {}
T {@symname} -75 -90 0 0 0.2 0.2 {}
T {@name} -75 70 0 0 0.2 0.2 {}
