* res_parallel_pair: written by luzprim.primitives.resistor_array from ResistorArrayParams(name='res_parallel_pair', w=2.0, l=5.0, units=4, resistors=2, connection='parallel', dummies=1, dummy_net='b', pattern=''); do not edit
.subckt res_parallel_pair a1 a2 b1 b2 b
XRA1 a1 a2 b rppd w=2u l=5u m=1 b=0
XRA2 a1 a2 b rppd w=2u l=5u m=1 b=0
XRA3 a1 a2 b rppd w=2u l=5u m=1 b=0
XRA4 a1 a2 b rppd w=2u l=5u m=1 b=0
XRB1 b1 b2 b rppd w=2u l=5u m=1 b=0
XRB2 b1 b2 b rppd w=2u l=5u m=1 b=0
XRB3 b1 b2 b rppd w=2u l=5u m=1 b=0
XRB4 b1 b2 b rppd w=2u l=5u m=1 b=0
Xdummy1 b b b rppd w=2u l=5u m=1 b=0
Xdummy2 b b b rppd w=2u l=5u m=1 b=0
.ends res_parallel_pair
