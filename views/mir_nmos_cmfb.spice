* mir_nmos_cmfb: written by luzprim.primitives.mirror from MirrorParams(name='mir_nmos_cmfb', device='sg13_hv_nmos', w=5.0, l=2.0, l_cascode=1.0, ref=2, out=2, rows=1, dummies=1); do not edit
.subckt mir_nmos_cmfb dr do g gc s b
XMD1 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO1 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR1 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR2 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO2 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO1 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO2 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends mir_nmos_cmfb
