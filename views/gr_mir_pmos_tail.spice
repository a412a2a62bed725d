* gr_mir_pmos_tail: written by luzprim.primitives.guard_ring around mir_pmos_tail from GuardRingParams(name='gr_mir_pmos_tail', kind='psub', net='sub', width=0.5, spacing=1.0); do not edit
.subckt gr_mir_pmos_tail dr do g gc s b sub
XMD1 b b b b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO1 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO2 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO3 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO4 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO5 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO6 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO7 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO8 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO9 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO10 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMR1 xr g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO11 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO12 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO13 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO14 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO15 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO16 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO17 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO18 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO19 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO20 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO1 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO2 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO3 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO4 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO5 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO6 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO7 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO8 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO9 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO10 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO11 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO12 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO13 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO14 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO15 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO16 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO17 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO18 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO19 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO20 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
.ends gr_mir_pmos_tail
