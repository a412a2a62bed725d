v {xschem version=3.4.7 file_version=1.2 * mir_pmos_trim: written by luzprim.primitives.mirror from MirrorParams(name='mir_pmos_trim', device='sg13_hv_pmos', w=10.0, l=1.0, l_cascode=0.5, ref=2, out=(4, 1, 2, 4), rows=1, dummies=1, cascode_gates='separate'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path mir_pmos_trim.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -160 80 -160 80 160 -80 160 -80 -160 {}
L 4 100 -110 80 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=dr dir=inout}
T {dr} 75 -116 0 1 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=do1 dir=inout}
T {do1} 75 -56 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=do2 dir=inout}
T {do2} 75 -6 0 1 0.15 0.15 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=do3 dir=inout}
T {do3} 75 44 0 1 0.15 0.15 {}
L 4 100 110 80 110 {}
B 5 97.5 107.5 102.5 112.5 {name=do4 dir=inout}
T {do4} 75 104 0 1 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=g dir=inout}
T {g} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=gc dir=inout}
T {gc} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gc1 dir=inout}
T {gc1} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gc2 dir=inout}
T {gc2} -75 14 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=gc3 dir=inout}
T {gc3} -75 64 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=gc4 dir=inout}
T {gc4} -75 104 0 0 0.15 0.15 {}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=s dir=inout}
T {s} -6 -155 0 0 0.15 0.15 {}
L 4 0 180 0 160 {}
B 5 -2.5 177.5 2.5 182.5 {name=b dir=inout}
T {b} -6 143 0 0 0.15 0.15 {}
T {@symname} -75 -190 0 0 0.2 0.2 {}
T {@name} -75 170 0 0 0.2 0.2 {}
