* res_match8: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_match8', w=1.0, l=4.0, units=2, resistors=4, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit
.subckt res_match8 a1 a2 b1 b2 c1 c2 d1 d2 b
XRA1 a1 a_1 b rppd w=1u l=4u m=1 b=0
XRA2 a2 a_1 b rppd w=1u l=4u m=1 b=0
XRB1 b1 b_1 b rppd w=1u l=4u m=1 b=0
XRB2 b2 b_1 b rppd w=1u l=4u m=1 b=0
XRC1 c1 c_1 b rppd w=1u l=4u m=1 b=0
XRC2 c2 c_1 b rppd w=1u l=4u m=1 b=0
XRD1 d1 d_1 b rppd w=1u l=4u m=1 b=0
XRD2 d2 d_1 b rppd w=1u l=4u m=1 b=0
Xdummy1 b b b rppd w=1u l=4u m=1 b=0
Xdummy2 b b b rppd w=1u l=4u m=1 b=0
.ends res_match8
