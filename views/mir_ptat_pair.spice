* mir_ptat_pair: written by luzprim.primitives.mirror from MirrorParams(name='mir_ptat_pair', device='sg13_hv_nmos', w=24.0, l=2.0, l_cascode=None, ref=4, out=32, rows=1, dummies=1, cascode=False, sources='separate'); do not edit
.subckt mir_ptat_pair dr do g sr so b
XMD1 b b b b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO1 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO2 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO3 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO4 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO5 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO6 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO7 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO8 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMR1 dr g sr b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO9 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO10 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO11 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO12 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO13 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO14 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO15 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO16 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMR2 dr g sr b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMR3 dr g sr b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO17 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO18 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO19 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO20 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO21 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO22 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO23 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO24 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMR4 dr g sr b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO25 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO26 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO27 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO28 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO29 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO30 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO31 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMO32 do g so b sg13_hv_nmos w=24u l=2u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=24u l=2u ng=1 m=1
.ends mir_ptat_pair
