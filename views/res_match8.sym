v {xschem version=3.4.7 file_version=1.2 * res_match8: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_match8', w=1.0, l=4.0, units=2, resistors=4, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path res_match8.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=a1 dir=inout}
T {a1} -75 -76 0 0 0.15 0.15 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=a2 dir=inout}
T {a2} 75 -76 0 1 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b1 dir=inout}
T {b1} -75 -26 0 0 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=b2 dir=inout}
T {b2} 75 -26 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=c1 dir=inout}
T {c1} -75 14 0 0 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=c2 dir=inout}
T {c2} 75 14 0 1 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=d1 dir=inout}
T {d1} -75 64 0 0 0.15 0.15 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=d2 dir=inout}
T {d2} 75 64 0 1 0.15 0.15 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=b dir=inout}
T {b} -6 103 0 0 0.15 0.15 {}
T {@symname} -75 -150 0 0 0.2 0.2 {}
T {@name} -75 130 0 0 0.2 0.2 {}
