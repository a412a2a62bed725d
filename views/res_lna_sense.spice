* res_lna_sense: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_lna_sense', w=1.0, l=3.45, units=2, resistors=2, connection='series', dummies=1, dummy_net='b', pattern=''); do not edit
.subckt res_lna_sense a1 a2 b1 b2 b
XRA1 a1 a_1 b rppd w=1u l=3.45u m=1 b=0
XRA2 a2 a_1 b rppd w=1u l=3.45u m=1 b=0
XRB1 b1 b_1 b rppd w=1u l=3.45u m=1 b=0
XRB2 b2 b_1 b rppd w=1u l=3.45u m=1 b=0
Xdummy1 b b b rppd w=1u l=3.45u m=1 b=0
Xdummy2 b b b rppd w=1u l=3.45u m=1 b=0
.ends res_lna_sense
