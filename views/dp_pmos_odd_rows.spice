* dp_pmos_odd_rows: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_odd_rows', device='sg13_hv_pmos', w=6.0, l=0.5, units=6, rows=3, dummies=1, w_a=None, sources='shared'); do not edit
.subckt dp_pmos_odd_rows da db ga gb s b
XMD1 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA1 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB1 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB2 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA2 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB3 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA3 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA4 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB4 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMD5 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA5 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB5 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMB6 db gb s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMA6 da ga s b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
XMD6 b b b b sg13_hv_pmos w=6u l=0.5u ng=1 m=1
.ends dp_pmos_odd_rows
