* dp_pmos_cascode: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cascode', device='sg13_hv_pmos', w=10.0, l=0.5, units=8, rows=2, dummies=1, w_a=None, sources='separate'); do not edit
.subckt dp_pmos_cascode da db ga gb sa sb b
XMD1 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA1 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB1 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB2 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA2 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA3 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB3 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB4 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA4 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB5 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA5 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA6 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB6 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB7 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA7 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMA8 da ga sa b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMB8 db gb sb b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends dp_pmos_cascode
