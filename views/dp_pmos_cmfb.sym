v {xschem version=3.4.7 file_version=1.2 * dp_pmos_cmfb: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cmfb', device='sg13_hv_pmos', w=4.0, l=1.0, units=2, rows=2, dummies=1, w_a=None, sources='shared'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path dp_pmos_cmfb.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=da dir=inout}
T {da} 75 -36 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=db dir=inout}
T {db} 75 24 0 1 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ga dir=inout}
T {ga} -75 -36 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=gb dir=inout}
T {gb} -75 24 0 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=s dir=inout}
T {s} -6 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=b dir=inout}
T {b} -6 63 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 90 0 0 0.2 0.2 {}
