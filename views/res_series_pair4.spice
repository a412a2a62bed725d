* res_series_pair4: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_series_pair4', w=0.5, l=2.0, units=4, resistors=2, connection='series', dummies=2, dummy_net='b', pattern=''); do not edit
.subckt res_series_pair4 a1 a2 b1 b2 b
XRA1 a1 a_1 b rppd w=0.5u l=2u m=1 b=0
XRA2 a_2 a_1 b rppd w=0.5u l=2u m=1 b=0
XRA3 a_2 a_3 b rppd w=0.5u l=2u m=1 b=0
XRA4 a2 a_3 b rppd w=0.5u l=2u m=1 b=0
XRB1 b1 b_1 b rppd w=0.5u l=2u m=1 b=0
XRB2 b_2 b_1 b rppd w=0.5u l=2u m=1 b=0
XRB3 b_2 b_3 b rppd w=0.5u l=2u m=1 b=0
XRB4 b2 b_3 b rppd w=0.5u l=2u m=1 b=0
Xdummy1 b b b rppd w=0.5u l=2u m=1 b=0
Xdummy2 b b b rppd w=0.5u l=2u m=1 b=0
Xdummy3 b b b rppd w=0.5u l=2u m=1 b=0
Xdummy4 b b b rppd w=0.5u l=2u m=1 b=0
.ends res_series_pair4
