v {xschem version=3.4.7 file_version=1.2 * gr_res_match8_nwell: written by luzprim.primitives.guard_ring around res_match8 from GuardRingParams(name='gr_res_match8_nwell', kind='nwell', net='vdd', width=0.42, spacing=0.3); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
spice_sym_def="tcleval(.include [abs_sym_path gr_res_match8_nwell.spice])"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -220 -80 220 -80 220 80 -220 80 -220 -80 {}
L 4 -170 100 -170 80 {}
B 5 -172.5 97.5 -167.5 102.5 {name=a1 dir=inout}
T {a1} -176 63 0 0 0.15 0.15 {}
L 4 -120 100 -120 80 {}
B 5 -122.5 97.5 -117.5 102.5 {name=a2 dir=inout}
T {a2} -126 63 0 0 0.15 0.15 {}
L 4 -70 100 -70 80 {}
B 5 -72.5 97.5 -67.5 102.5 {name=b1 dir=inout}
T {b1} -76 63 0 0 0.15 0.15 {}
L 4 -20 100 -20 80 {}
B 5 -22.5 97.5 -17.5 102.5 {name=b2 dir=inout}
T {b2} -26 63 0 0 0.15 0.15 {}
L 4 20 100 20 80 {}
B 5 17.5 97.5 22.5 102.5 {name=c1 dir=inout}
T {c1} 14 63 0 0 0.15 0.15 {}
L 4 70 100 70 80 {}
B 5 67.5 97.5 72.5 102.5 {name=c2 dir=inout}
T {c2} 64 63 0 0 0.15 0.15 {}
L 4 240 -30 220 -30 {}
B 5 237.5 -32.5 242.5 -27.5 {name=d1 dir=inout}
T {d1} 215 -36 0 1 0.15 0.15 {}
L 4 240 30 220 30 {}
B 5 237.5 27.5 242.5 32.5 {name=d2 dir=inout}
T {d2} 215 24 0 1 0.15 0.15 {}
L 4 120 100 120 80 {}
B 5 117.5 97.5 122.5 102.5 {name=b dir=inout}
T {b} 114 63 0 0 0.15 0.15 {}
L 4 170 100 170 80 {}
B 5 167.5 97.5 172.5 102.5 {name=vdd dir=inout}
T {vdd} 164 63 0 0 0.15 0.15 {}
T {@symname} -215 -110 0 0 0.2 0.2 {}
T {@name} -215 90 0 0 0.2 0.2 {}
