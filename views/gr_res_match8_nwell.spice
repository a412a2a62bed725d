* gr_res_match8_nwell: written by luzprim.primitives.guard_ring around res_match8 from GuardRingParams(name='gr_res_match8_nwell', kind='nwell', net='vdd', width=0.42, spacing=0.3); do not edit
.subckt gr_res_match8_nwell a1 a2 b1 b2 c1 c2 d1 d2 b vdd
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
.ends gr_res_match8_nwell
