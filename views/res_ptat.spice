* res_ptat: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_ptat', w=1.0, l=23.9, units=2, resistors=9, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit
.subckt res_ptat a1 a2 b1 b2 c1 c2 d1 d2 e1 e2 f1 f2 g1 g2 h1 h2 i1 i2 b
XRA1 a1 a_1 b rppd w=1u l=23.9u m=1 b=0
XRA2 a2 a_1 b rppd w=1u l=23.9u m=1 b=0
XRB1 b1 b_1 b rppd w=1u l=23.9u m=1 b=0
XRB2 b2 b_1 b rppd w=1u l=23.9u m=1 b=0
XRC1 c1 c_1 b rppd w=1u l=23.9u m=1 b=0
XRC2 c2 c_1 b rppd w=1u l=23.9u m=1 b=0
XRD1 d1 d_1 b rppd w=1u l=23.9u m=1 b=0
XRD2 d2 d_1 b rppd w=1u l=23.9u m=1 b=0
XRE1 e1 e_1 b rppd w=1u l=23.9u m=1 b=0
XRE2 e2 e_1 b rppd w=1u l=23.9u m=1 b=0
XRF1 f1 f_1 b rppd w=1u l=23.9u m=1 b=0
XRF2 f2 f_1 b rppd w=1u l=23.9u m=1 b=0
XRG1 g1 g_1 b rppd w=1u l=23.9u m=1 b=0
XRG2 g2 g_1 b rppd w=1u l=23.9u m=1 b=0
XRH1 h1 h_1 b rppd w=1u l=23.9u m=1 b=0
XRH2 h2 h_1 b rppd w=1u l=23.9u m=1 b=0
XRI1 i1 i_1 b rppd w=1u l=23.9u m=1 b=0
XRI2 i2 i_1 b rppd w=1u l=23.9u m=1 b=0
Xdummy1 b b b rppd w=1u l=23.9u m=1 b=0
Xdummy2 b b b rppd w=1u l=23.9u m=1 b=0
.ends res_ptat
