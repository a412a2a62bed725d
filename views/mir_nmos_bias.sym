v {xschem version=3.4.7 file_version=1.2 * mir_nmos_bias: written by luzprim.primitives.mirror from MirrorParams(name='mir_nmos_bias', device='sg13_hv_nmos', w=5.0, l=2.0, l_cascode=1.0, ref=2, out=5, rows=1, dummies=1); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path mir_nmos_bias.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=dr dir=inout}
T {dr} 95 -36 0 1 0.15 0.15 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=do dir=inout}
T {do} 95 24 0 1 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=g dir=inout}
T {g} -95 -36 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=gc dir=inout}
T {gc} -95 24 0 0 0.15 0.15 {}
L 4 -30 100 -30 80 {}
B 5 -32.5 97.5 -27.5 102.5 {name=s dir=inout}
T {s} -36 63 0 0 0.15 0.15 {}
L 4 30 100 30 80 {}
B 5 27.5 97.5 32.5 102.5 {name=b dir=inout}
T {b} 24 63 0 0 0.15 0.15 {}
T {@symname} -95 -110 0 0 0.2 0.2 {}
T {@name} -95 90 0 0 0.2 0.2 {}
