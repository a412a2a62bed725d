v {xschem version=3.4.7 file_version=1.2 * res_lna_sense: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_lna_sense', w=1.0, l=3.45, units=2, resistors=2, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path res_lna_sense.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a1 dir=inout}
T {a1} -75 -36 0 0 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=a2 dir=inout}
T {a2} 75 -36 0 1 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=b1 dir=inout}
T {b1} -75 24 0 0 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=b2 dir=inout}
T {b2} 75 24 0 1 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=b dir=inout}
T {b} -6 63 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 90 0 0 0.2 0.2 {}
