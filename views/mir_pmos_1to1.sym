v {xschem version=3.4.7 file_version=1.2 * mir_pmos_1to1: written by luzprim.primitives.mirror from MirrorParams(name='mir_pmos_1to1', device='sg13_hv_pmos', w=10.0, l=1.0, l_cascode=0.5, ref=2, out=2, rows=2, dummies=1); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path mir_pmos_1to1.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=dr dir=inout}
T {dr} 75 -36 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=do dir=inout}
T {do} 75 24 0 1 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g dir=inout}
T {g} -75 -36 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=gc dir=inout}
T {gc} -75 24 0 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=s dir=inout}
T {s} -6 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=b dir=inout}
T {b} -6 63 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 90 0 0 0.2 0.2 {}
