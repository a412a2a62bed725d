* mir_ptat_mirror: written by luzprim.primitives.mirror from MirrorParams(name='mir_ptat_mirror', device='sg13_hv_pmos', w=6.0, l=3.0, l_cascode=1.0, ref=2, out=(2, 8, 4), rows=1, dummies=1); do not edit
.subckt mir_ptat_mirror dr do1 do2 do3 g gc s b
XMD1 b b b b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO3_1 xo3 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_1 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_2 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO3_2 xo3 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_3 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_4 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO1_1 xo1 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMR1 xr g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMR2 xr g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO1_2 xo1 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_5 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_6 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO3_3 xo3 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_7 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO2_8 xo2 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMO3_4 xo3 g s b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=6u l=3u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO3_1 do3 gc xo3 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_1 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_2 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO3_2 do3 gc xo3 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_3 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_4 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO1_1 do1 gc xo1 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO1_2 do1 gc xo1 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_5 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_6 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO3_3 do3 gc xo3 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_7 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO2_8 do2 gc xo2 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMCO3_4 do3 gc xo3 b sg13_hv_pmos w=6u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=6u l=1u ng=1 m=1
.ends mir_ptat_mirror
