v {xschem version=3.4.7 file_version=1.2 * gr_res_match8_psub: written by luzprim.primitives.guard_ring around res_match8 from GuardRingParams(name='gr_res_match8_psub', kind='psub', net='b', width=0.42, spacing=0.49); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path gr_res_match8_psub.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -200 -80 200 -80 200 80 -200 80 -200 -80 {}
L 4 -150 100 -150 80 {}
B 5 -152.5 97.5 -147.5 102.5 {name=a1 dir=inout}
T {a1} -156 63 0 0 0.15 0.15 {}
L 4 -100 100 -100 80 {}
B 5 -102.5 97.5 -97.5 102.5 {name=a2 dir=inout}
T {a2} -106 63 0 0 0.15 0.15 {}
L 4 -50 100 -50 80 {}
B 5 -52.5 97.5 -47.5 102.5 {name=b1 dir=inout}
T {b1} -56 63 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=b2 dir=inout}
T {b2} -6 63 0 0 0.15 0.15 {}
L 4 50 100 50 80 {}
B 5 47.5 97.5 52.5 102.5 {name=c1 dir=inout}
T {c1} 44 63 0 0 0.15 0.15 {}
L 4 100 100 100 80 {}
B 5 97.5 97.5 102.5 102.5 {name=c2 dir=inout}
T {c2} 94 63 0 0 0.15 0.15 {}
L 4 220 -30 200 -30 {}
B 5 217.5 -32.5 222.5 -27.5 {name=d1 dir=inout}
T {d1} 195 -36 0 1 0.15 0.15 {}
L 4 220 30 200 30 {}
B 5 217.5 27.5 222.5 32.5 {name=d2 dir=inout}
T {d2} 195 24 0 1 0.15 0.15 {}
L 4 150 100 150 80 {}
B 5 147.5 97.5 152.5 102.5 {name=b dir=inout}
T {b} 144 63 0 0 0.15 0.15 {}
T {@symname} -195 -110 0 0 0.2 0.2 {}
T {@name} -195 90 0 0 0.2 0.2 {}
