v {xschem version=3.4.7 file_version=1.2 * lna_bias_p: written by blocks/lna/bias.py from its BIAS_STACK; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path lna_bias_p.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} -6 -135 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pref dir=inout}
T {pref} -75 -6 0 0 0.15 0.15 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=pcas dir=inout}
T {pcas} 75 -96 0 1 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ctail dir=inout}
T {ctail} 75 -56 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=pb dir=inout}
T {pb} 75 -6 0 1 0.15 0.15 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=ncas dir=inout}
T {ncas} 75 44 0 1 0.15 0.15 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=pcasc dir=inout}
T {pcasc} 75 84 0 1 0.15 0.15 {}
L 4 0 160 0 140 {}
B 5 -2.5 157.5 2.5 162.5 {name=b dir=inout}
T {b} -6 123 0 0 0.15 0.15 {}
T {@symname} -75 -170 0 0 0.2 0.2 {}
T {@name} -75 150 0 0 0.2 0.2 {}
