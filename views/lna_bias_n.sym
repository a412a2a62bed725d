v {xschem version=3.4.7 file_version=1.2 * lna_bias_n: written by blocks/lna/bias.py from its BIAS_STACK; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path lna_bias_n.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
L 4 -30 140 -30 120 {}
B 5 -32.5 137.5 -27.5 142.5 {name=vss dir=inout}
T {vss} -36 103 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=inout}
T {ibias} -95 -6 0 0 0.15 0.15 {}
L 4 120 -70 100 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=pb dir=inout}
T {pb} 95 -76 0 1 0.15 0.15 {}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ncas dir=inout}
T {ncas} 95 -26 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=pcasc dir=inout}
T {pcasc} 95 14 0 1 0.15 0.15 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=pcas dir=inout}
T {pcas} 95 64 0 1 0.15 0.15 {}
L 4 30 140 30 120 {}
B 5 27.5 137.5 32.5 142.5 {name=b dir=inout}
T {b} 24 103 0 0 0.15 0.15 {}
T {@symname} -95 -150 0 0 0.2 0.2 {}
T {@name} -95 130 0 0 0.2 0.2 {}
