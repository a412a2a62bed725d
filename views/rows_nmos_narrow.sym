v {xschem version=3.4.7 file_version=1.2 * rows_nmos_narrow: written by luzprim.primitives.device_rows from luzprim.catalog.DEVICE_ROWS; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path rows_nmos_narrow.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 -30 120 -30 100 {}
B 5 -32.5 117.5 -27.5 122.5 {name=vss dir=inout}
T {vss} -36 83 0 0 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=g1 dir=inout}
T {g1} -95 -36 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=g2 dir=inout}
T {g2} -95 24 0 0 0.15 0.15 {}
L 4 120 -50 100 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=d1 dir=inout}
T {d1} 95 -56 0 1 0.15 0.15 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=d2 dir=inout}
T {d2} 95 -6 0 1 0.15 0.15 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=d3 dir=inout}
T {d3} 95 44 0 1 0.15 0.15 {}
L 4 30 120 30 100 {}
B 5 27.5 117.5 32.5 122.5 {name=b dir=inout}
T {b} 24 83 0 0 0.15 0.15 {}
T {@symname} -95 -130 0 0 0.2 0.2 {}
T {@name} -95 110 0 0 0.2 0.2 {}
