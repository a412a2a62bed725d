* lu_n_in: written by luzprim.primitives.diff_pair from DiffPairParams(name='lu_n_in', device='sg13_hv_nmos', w=38.6, l=0.5, units=2, rows=1, dummies=1, w_a=None, sources='shared'); do not edit
.subckt lu_n_in da db ga gb s b
XMD1 b b b b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
XMA1 da ga s b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
XMB1 db gb s b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
XMB2 db gb s b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
XMA2 da ga s b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=38.6u l=0.5u ng=1 m=1
.ends lu_n_in
