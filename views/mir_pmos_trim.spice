* mir_pmos_trim: written by luzprim.primitives.mirror from MirrorParams(name='mir_pmos_trim', device='sg13_hv_pmos', w=10.0, l=1.0, l_cascode=0.5, ref=2, out=(4, 1, 2, 4), rows=1, dummies=1, cascode_gates='separate'); do not edit
.subckt mir_pmos_trim dr do1 do2 do3 do4 g gc gc1 gc2 gc3 gc4 s b
XMD1 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO4_1 xo4 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO4_2 xo4 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO1_1 xo1 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO3_1 xo3 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO1_2 xo1 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMR1 xr g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO2_1 xo2 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMR2 xr g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO1_3 xo1 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO3_2 xo3 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO1_4 xo1 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO4_3 xo4 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO4_4 xo4 g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO4_1 do4 gc4 xo4 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO4_2 do4 gc4 xo4 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO1_1 do1 gc1 xo1 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO3_1 do3 gc3 xo3 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO1_2 do1 gc1 xo1 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO2_1 do2 gc2 xo2 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO1_3 do1 gc1 xo1 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO3_2 do3 gc3 xo3 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO1_4 do1 gc1 xo1 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO4_3 do4 gc4 xo4 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO4_4 do4 gc4 xo4 b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends mir_pmos_trim
