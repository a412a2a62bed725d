* dp_pmos_cascode: written by luzprim.primitives.diff_pair from DiffPairParams(name='dp_pmos_cascode', device='sg13_hv_pmos', w=30.0, l=0.5, units=24, rows=4, dummies=1, w_a=None, sources='separate'); do not edit
.subckt dp_pmos_cascode da db ga gb sa sb b
XMD1 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA1 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB1 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB2 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA2 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA3 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB3 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB4 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA4 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA5 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB5 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB6 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA6 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB7 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA7 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA8 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB8 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB9 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA9 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA10 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB10 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB11 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA11 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA12 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB12 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD5 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA13 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB13 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB14 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA14 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA15 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB15 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB16 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA16 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA17 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB17 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB18 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA18 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD6 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD7 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB19 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA19 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA20 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB20 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB21 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA21 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA22 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB22 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB23 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA23 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA24 da ga sa b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB24 db gb sb b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD8 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
.ends dp_pmos_cascode
