* gr_dp_pmos_input: written by luzprim.primitives.guard_ring around dp_pmos_input from GuardRingParams(name='gr_dp_pmos_input', kind='nwell', net='b', width=0.5, spacing=1.0); do not edit
.subckt gr_dp_pmos_input da db ga gb s b
XMD1 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA1 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB1 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB2 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA2 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA3 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB3 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB4 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA4 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA5 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB5 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB6 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA6 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA7 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB7 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB8 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA8 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA9 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB9 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB10 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA10 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA11 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB11 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB12 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA12 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA13 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB13 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB14 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA14 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA15 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB15 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB16 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA16 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA17 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB17 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD5 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD6 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB18 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA18 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA19 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB19 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB20 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA20 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA21 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB21 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB22 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA22 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA23 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB23 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB24 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA24 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA25 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB25 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB26 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA26 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA27 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB27 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB28 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA28 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA29 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB29 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB30 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA30 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA31 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB31 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB32 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA32 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA33 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB33 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB34 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA34 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD7 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD8 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD9 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD10 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA35 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB35 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB36 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA36 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA37 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB37 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB38 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA38 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA39 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB39 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB40 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA40 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA41 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB41 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB42 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA42 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA43 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB43 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB44 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA44 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA45 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB45 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB46 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA46 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA47 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB47 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB48 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA48 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA49 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB49 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB50 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA50 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA51 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB51 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD11 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD12 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD13 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD14 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB52 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA52 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA53 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB53 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB54 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA54 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA55 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB55 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB56 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA56 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA57 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB57 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB58 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA58 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA59 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB59 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB60 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA60 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA61 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB61 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB62 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA62 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA63 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB63 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB64 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA64 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA65 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB65 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB66 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA66 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA67 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB67 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMB68 db gb s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMA68 da ga s b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD15 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
XMD16 b b b b sg13_hv_pmos w=30u l=0.5u ng=1 m=1
.ends gr_dp_pmos_input
