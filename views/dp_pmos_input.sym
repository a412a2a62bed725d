v {xschem version=3.4.7 file_version=1.2 * dp_pmos_input: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_input', device='sg13_hv_pmos', w=10.0, l=0.5, units=100, rows=4, dummies=2, w_a=None, sources='shared'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 100 -750 80 -750 {}
B 5 97.5 -752.5 102.5 -747.5 {name=da dir=inout}
T {da} 75 -756 0 1 0.15 0.15 {}
L 4 100 -690 80 -690 {}
B 5 97.5 -692.5 102.5 -687.5 {name=db dir=inout}
T {db} 75 -696 0 1 0.15 0.15 {}
L 4 -100 -750 -80 -750 {}
B 5 -102.5 -752.5 -97.5 -747.5 {name=ga dir=inout}
T {ga} -75 -756 0 0 0.15 0.15 {}
L 4 -100 -690 -80 -690 {}
B 5 -102.5 -692.5 -97.5 -687.5 {name=gb dir=inout}
T {gb} -75 -696 0 0 0.15 0.15 {}
L 4 -720 -100 -720 -80 {}
B 5 -722.5 -102.5 -717.5 -97.5 {name=s dir=inout}
T {s} -726 -75 0 0 0.15 0.15 {}
L 4 -720 100 -720 80 {}
B 5 -722.5 97.5 -717.5 102.5 {name=b dir=inout}
T {b} -726 63 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.2 0.2 {}
T {@name} -75 90 0 0 0.2 0.2 {}
