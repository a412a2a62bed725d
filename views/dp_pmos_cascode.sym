v {xschem version=3.4.7 file_version=1.2 * dp_pmos_cascode: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cascode', device='sg13_hv_pmos', w=10.0, l=0.5, units=8, rows=2, dummies=1, w_a=None, sources='separate'); do not edit}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 120 -750 100 -750 {}
B 5 117.5 -752.5 122.5 -747.5 {name=da dir=inout}
T {da} 95 -756 0 1 0.15 0.15 {}
L 4 120 -690 100 -690 {}
B 5 117.5 -692.5 122.5 -687.5 {name=db dir=inout}
T {db} 95 -696 0 1 0.15 0.15 {}
L 4 -120 -750 -100 -750 {}
B 5 -122.5 -752.5 -117.5 -747.5 {name=ga dir=inout}
T {ga} -95 -756 0 0 0.15 0.15 {}
L 4 -120 -690 -100 -690 {}
B 5 -122.5 -692.5 -117.5 -687.5 {name=gb dir=inout}
T {gb} -95 -696 0 0 0.15 0.15 {}
L 4 -930 -100 -930 -80 {}
B 5 -932.5 -102.5 -927.5 -97.5 {name=sa dir=inout}
T {sa} -936 -75 0 0 0.15 0.15 {}
L 4 -870 -100 -870 -80 {}
B 5 -872.5 -102.5 -867.5 -97.5 {name=sb dir=inout}
T {sb} -876 -75 0 0 0.15 0.15 {}
L 4 -900 100 -900 80 {}
B 5 -902.5 97.5 -897.5 102.5 {name=b dir=inout}
T {b} -906 63 0 0 0.15 0.15 {}
T {@symname} -95 -110 0 0 0.2 0.2 {}
T {@name} -95 90 0 0 0.2 0.2 {}
