v {xschem version=3.4.7 file_version=1.2 * mir_ptat_mirror: written by luzprim.primitives.mirror from MirrorParams(name='mir_ptat_mirror', device='sg13_hv_pmos', w=6.0, l=3.0, l_cascode=1.0, ref=2, out=(2, 8, 4), rows=1, dummies=1); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path mir_ptat_mirror.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=dr dir=inout}
T {dr} 75 -76 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=do1 dir=inout}
T {do1} 75 -26 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=do2 dir=inout}
T {do2} 75 14 0 1 0.15 0.15 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=do3 dir=inout}
T {do3} 75 64 0 1 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=g dir=inout}
T {g} -75 -46 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gc dir=inout}
T {gc} -75 34 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=s dir=inout}
T {s} -6 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=b dir=inout}
T {b} -6 103 0 0 0.15 0.15 {}
T {@symname} -75 -150 0 0 0.2 0.2 {}
T {@name} -75 130 0 0 0.2 0.2 {}
