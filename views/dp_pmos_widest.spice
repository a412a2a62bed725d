* dp_pmos_widest: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_widest', device='sg13_hv_pmos', w=37.0, l=10.0, units=2, rows=2, dummies=1, w_a=None, sources='shared'); do not edit
.subckt dp_pmos_widest da db ga gb s b
XMD1 b b b b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMA1 da ga s b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMB1 db gb s b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMB2 db gb s b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMA2 da ga s b sg13_hv_pmos w=37u l=10u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=37u l=10u ng=1 m=1
.ends dp_pmos_widest
