v {xschem version=3.4.7 file_version=1.2 * lna: written by blocks/lna/lna.py; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path lna.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=inout}
T {inp} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
T {inn} -75 -26 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=inout}
T {outp} 75 -46 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=inout}
T {outn} 75 34 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vocm dir=inout}
T {vocm} -75 14 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias dir=inout}
T {ibias} -75 64 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} -6 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} -6 103 0 0 0.15 0.15 {}
T {@symname} -75 -150 0 0 0.2 0.2 {}
T {@name} -75 130 0 0 0.2 0.2 {}
