v {xschem version=3.4.7 file_version=1.2 * dp_pmos_cascode: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cascode', device='sg13_hv_pmos', w=30.0, l=0.5, units=24, rows=4, dummies=1, w_a=None, sources='separate'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path dp_pmos_cascode.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=da dir=inout}
T {da} 95 -36 0 1 0.15 0.15 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=db dir=inout}
T {db} 95 24 0 1 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ga dir=inout}
T {ga} -95 -36 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=gb dir=inout}
T {gb} -95 24 0 0 0.15 0.15 {}
L 4 -30 -100 -30 -80 {}
B 5 -32.5 -102.5 -27.5 -97.5 {name=sa dir=inout}
T {sa} -36 -75 0 0 0.15 0.15 {}
L 4 30 -100 30 -80 {}
B 5 27.5 -102.5 32.5 -97.5 {name=sb dir=inout}
T {sb} 24 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=b dir=inout}
T {b} -6 63 0 0 0.15 0.15 {}
T {@symname} -95 -110 0 0 0.2 0.2 {}
T {@name} -95 90 0 0 0.2 0.2 {}
