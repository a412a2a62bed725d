v {xschem version=3.4.7 file_version=1.2 * ptat: written by blocks/ptat/ptat.py; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path ptat.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=iout dir=inout}
T {iout} 75 -36 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vptat dir=inout}
T {vptat} 75 24 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} -6 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} -6 63 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 90 0 0 0.2 0.2 {}
