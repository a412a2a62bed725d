v {xschem version=3.4.7 file_version=1.2 * cap_lna_cc: written by luzprim.primitives.capacitor_array from CapacitorArrayParams(name='cap_lna_cc', w=7.9, l=7.9, rows=4, columns=4, dummies=False); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path cap_lna_cc.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout}
T {top} -6 -35 0 0 0.15 0.15 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout}
T {bot} -6 23 0 0 0.15 0.15 {}
T {@symname} -75 -70 0 0 0.2 0.2 {}
T {@name} -75 50 0 0 0.2 0.2 {}
