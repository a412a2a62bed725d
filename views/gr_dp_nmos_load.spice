* gr_dp_nmos_load: written by luzprim.primitives.guard_ring around dp_nmos_load from GuardRingParams(name='gr_dp_nmos_load', kind='psub', net='b', width=0.5, spacing=1.0); do not edit
.subckt gr_dp_nmos_load da db ga gb s b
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
.ends gr_dp_nmos_load
