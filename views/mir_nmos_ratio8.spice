* mir_nmos_ratio8: written by luzprim.primitives.mirror from MirrorParams(name='mir_nmos_ratio8', device='sg13_hv_nmos', w=10.0, l=1.0, l_cascode=None, ref=2, out=16, rows=2, dummies=1, cascode=False, sources='separate'); do not edit
.subckt mir_nmos_ratio8 dr do g sr so b
XMD1 b b b b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO1 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO2 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO3 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO4 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMR1 dr g sr b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO5 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO6 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO7 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO8 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO9 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO10 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO11 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO12 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMR2 dr g sr b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO13 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO14 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO15 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMO16 do g so b sg13_hv_nmos w=10u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends mir_nmos_ratio8
