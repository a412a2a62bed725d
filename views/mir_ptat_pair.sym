v {xschem version=3.4.7 file_version=1.2 * mir_ptat_pair: written by luzprim.primitives.mirror from MirrorParams(name='mir_ptat_pair', device='sg13_hv_nmos', w=24.0, l=2.0, l_cascode=None, ref=4, out=32, rows=1, dummies=1, cascode=False, sources='separate'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path mir_ptat_pair.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
L 4 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=dr dir=inout}
T {dr} 115 -36 0 1 0.15 0.15 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=do dir=inout}
T {do} 115 24 0 1 0.15 0.15 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=g dir=inout}
T {g} -115 -6 0 0 0.15 0.15 {}
L 4 -60 100 -60 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=sr dir=inout}
T {sr} -66 63 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=so dir=inout}
T {so} -6 63 0 0 0.15 0.15 {}
L 4 60 100 60 80 {}
B 5 57.5 97.5 62.5 102.5 {name=b dir=inout}
T {b} 54 63 0 0 0.15 0.15 {}
T {@symname} -115 -110 0 0 0.2 0.2 {}
T {@name} -115 90 0 0 0.2 0.2 {}
