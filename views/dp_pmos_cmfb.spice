* dp_pmos_cmfb: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cmfb', device='sg13_hv_pmos', w=4.0, l=1.0, units=2, rows=2, dummies=1, w_a=None, sources='shared'); do not edit
.subckt dp_pmos_cmfb da db ga gb s b
XMD1 b b b b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMA1 da ga s b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMB1 db gb s b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMB2 db gb s b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMA2 da ga s b sg13_hv_pmos w=4u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=4u l=1u ng=1 m=1
.ends dp_pmos_cmfb
