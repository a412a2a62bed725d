v {xschem version=3.4.7 file_version=1.2 * rows_pmos_widest: written by luzprim.primitives.device_rows from luzprim.catalog.DEVICE_ROWS; do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path rows_pmos_widest.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} -6 -95 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=g1 dir=inout}
T {g1} -75 -56 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g2 dir=inout}
T {g2} -75 -6 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=g3 dir=inout}
T {g3} -75 44 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=d1 dir=inout}
T {d1} 75 -56 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=d2 dir=inout}
T {d2} 75 -6 0 1 0.15 0.15 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=d3 dir=inout}
T {d3} 75 44 0 1 0.15 0.15 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=b dir=inout}
T {b} -6 83 0 0 0.15 0.15 {}
T {@symname} -75 -130 0 0 0.2 0.2 {}
T {@name} -75 110 0 0 0.2 0.2 {}
