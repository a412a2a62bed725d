* mir_nmos_1to4: written by luzprim.primitives.mirror from MirrorParams(name='mir_nmos_1to4', device='sg13_hv_nmos', w=5.0, l=1.0, l_cascode=0.5, ref=1, out=4, rows=1, dummies=1); do not edit
.subckt mir_nmos_1to4 dr do g gc s b
XMD1 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMO1 xo g s b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMO2 xo g s b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMR1 xr g s b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMO3 xo g s b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMO4 xo g s b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCO1 do gc xo b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCO2 do gc xo b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCO3 do gc xo b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCO4 do gc xo b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=5u l=0.5u ng=1 m=1
.ends mir_nmos_1to4
