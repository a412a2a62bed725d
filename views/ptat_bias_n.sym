v {xschem version=3.4.7 file_version=1.2 * ptat_bias_n: written by blocks/ptat/ptat.py from its BIAS_STACK; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path ptat_bias_n.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -140 100 -140 100 140 -100 140 -100 -140 {}
L 4 -30 160 -30 140 {}
B 5 -32.5 157.5 -27.5 162.5 {name=vss dir=inout}
T {vss} -36 123 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gn dir=inout}
T {gn} -95 -6 0 0 0.15 0.15 {}
L 4 120 -90 100 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=gp dir=inout}
T {gp} 95 -96 0 1 0.15 0.15 {}
L 4 120 -50 100 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=pcas dir=inout}
T {pcas} 95 -56 0 1 0.15 0.15 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ncas dir=inout}
T {ncas} 95 -6 0 1 0.15 0.15 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=wide dir=inout}
T {wide} 95 44 0 1 0.15 0.15 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=su dir=inout}
T {su} 95 84 0 1 0.15 0.15 {}
L 4 30 160 30 140 {}
B 5 27.5 157.5 32.5 162.5 {name=b dir=inout}
T {b} 24 123 0 0 0.15 0.15 {}
T {@symname} -95 -170 0 0 0.2 0.2 {}
T {@name} -95 150 0 0 0.2 0.2 {}
