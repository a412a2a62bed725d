* dp_nmos_load: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_nmos_load', device='sg13_hv_nmos', w=10.0, l=2.0, units=8, rows=2, dummies=1, w_a=None, sources='shared'); do not edit
.subckt dp_nmos_load da db ga gb s b
XMD1 b b b b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA1 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB1 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB2 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA2 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA3 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB3 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB4 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA4 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB5 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA5 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA6 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB6 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB7 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA7 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMA8 da ga s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMB8 db gb s b sg13_hv_nmos w=10u l=2u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=10u l=2u ng=1 m=1
.ends dp_nmos_load
