v {xschem version=3.4.7 file_version=1.2 * res_ptat: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_ptat', w=1.0, l=23.9, units=2, resistors=9, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path res_ptat.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -220 80 -220 80 220 -80 220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=a1 dir=inout}
T {a1} -75 -186 0 0 0.15 0.15 {}
L 4 100 -180 80 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=a2 dir=inout}
T {a2} 75 -186 0 1 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=b1 dir=inout}
T {b1} -75 -136 0 0 0.15 0.15 {}
L 4 100 -130 80 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=b2 dir=inout}
T {b2} 75 -136 0 1 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=c1 dir=inout}
T {c1} -75 -96 0 0 0.15 0.15 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=c2 dir=inout}
T {c2} 75 -96 0 1 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d1 dir=inout}
T {d1} -75 -46 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=d2 dir=inout}
T {d2} 75 -46 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=e1 dir=inout}
T {e1} -75 -6 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=e2 dir=inout}
T {e2} 75 -6 0 1 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=f1 dir=inout}
T {f1} -75 34 0 0 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=f2 dir=inout}
T {f2} 75 34 0 1 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=g1 dir=inout}
T {g1} -75 84 0 0 0.15 0.15 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=g2 dir=inout}
T {g2} 75 84 0 1 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=h1 dir=inout}
T {h1} -75 124 0 0 0.15 0.15 {}
L 4 100 130 80 130 {}
B 5 97.5 127.5 102.5 132.5 {name=h2 dir=inout}
T {h2} 75 124 0 1 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=i1 dir=inout}
T {i1} -75 174 0 0 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=i2 dir=inout}
T {i2} 75 174 0 1 0.15 0.15 {}
L 4 0 240 0 220 {}
B 5 -2.5 237.5 2.5 242.5 {name=b dir=inout}
T {b} -6 203 0 0 0.15 0.15 {}
T {@symname} -75 -250 0 0 0.2 0.2 {}
T {@name} -75 230 0 0 0.2 0.2 {}
