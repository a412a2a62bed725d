* mir_pmos_1to1: written by luzprim.primitives.mirror from MirrorParams(name='mir_pmos_1to1', device='sg13_hv_pmos', w=10.0, l=1.0, l_cascode=0.5, ref=2, out=2, rows=2, dummies=1); do not edit
.subckt mir_pmos_1to1 dr do g gc s b
XMD1 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO1 xo g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMR1 xr g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO1 do gc xo b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD5 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMR2 xr g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMO2 xo g s b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD6 b b b b sg13_hv_pmos w=10u l=1u ng=1 m=1
XMD7 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMCO2 do gc xo b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD8 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends mir_pmos_1to1
