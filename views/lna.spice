* lna: written by blocks/lna/lna.py from the catalog and blocks/lna/params.toml; do not edit
.subckt dp_pmos_input da db ga gb s b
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
.ends dp_pmos_input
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
.subckt res_lna_sense a1 a2 b1 b2 b
XRA1 a1 a_1 b rppd w=1u l=3.45u m=1 b=0
XRA2 a2 a_1 b rppd w=1u l=3.45u m=1 b=0
XRB1 b1 b_1 b rppd w=1u l=3.45u m=1 b=0
XRB2 b2 b_1 b rppd w=1u l=3.45u m=1 b=0
Xdummy1 b b b rppd w=1u l=3.45u m=1 b=0
Xdummy2 b b b rppd w=1u l=3.45u m=1 b=0
.ends res_lna_sense
.subckt cap_lna_cc top bot
XD1 bot bot cap_cmim w=7.9u l=7.9u m=1
XD2 bot bot cap_cmim w=7.9u l=7.9u m=1
XD3 bot bot cap_cmim w=7.9u l=7.9u m=1
XD4 bot bot cap_cmim w=7.9u l=7.9u m=1
XD5 bot bot cap_cmim w=7.9u l=7.9u m=1
XD6 bot bot cap_cmim w=7.9u l=7.9u m=1
XD7 bot bot cap_cmim w=7.9u l=7.9u m=1
XC1 top bot cap_cmim w=7.9u l=7.9u m=1
XC2 top bot cap_cmim w=7.9u l=7.9u m=1
XC3 top bot cap_cmim w=7.9u l=7.9u m=1
XC4 top bot cap_cmim w=7.9u l=7.9u m=1
XD8 bot bot cap_cmim w=7.9u l=7.9u m=1
XD9 bot bot cap_cmim w=7.9u l=7.9u m=1
XC5 top bot cap_cmim w=7.9u l=7.9u m=1
XC6 top bot cap_cmim w=7.9u l=7.9u m=1
XC7 top bot cap_cmim w=7.9u l=7.9u m=1
XC8 top bot cap_cmim w=7.9u l=7.9u m=1
XD10 bot bot cap_cmim w=7.9u l=7.9u m=1
XD11 bot bot cap_cmim w=7.9u l=7.9u m=1
XC9 top bot cap_cmim w=7.9u l=7.9u m=1
XC10 top bot cap_cmim w=7.9u l=7.9u m=1
XC11 top bot cap_cmim w=7.9u l=7.9u m=1
XC12 top bot cap_cmim w=7.9u l=7.9u m=1
XD12 bot bot cap_cmim w=7.9u l=7.9u m=1
XD13 bot bot cap_cmim w=7.9u l=7.9u m=1
XC13 top bot cap_cmim w=7.9u l=7.9u m=1
XC14 top bot cap_cmim w=7.9u l=7.9u m=1
XC15 top bot cap_cmim w=7.9u l=7.9u m=1
XC16 top bot cap_cmim w=7.9u l=7.9u m=1
XD14 bot bot cap_cmim w=7.9u l=7.9u m=1
XD15 bot bot cap_cmim w=7.9u l=7.9u m=1
XD16 bot bot cap_cmim w=7.9u l=7.9u m=1
XD17 bot bot cap_cmim w=7.9u l=7.9u m=1
XD18 bot bot cap_cmim w=7.9u l=7.9u m=1
XD19 bot bot cap_cmim w=7.9u l=7.9u m=1
XD20 bot bot cap_cmim w=7.9u l=7.9u m=1
.ends cap_lna_cc
.subckt mir_pmos_tail dr do g gc s b
XMD1 b b b b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO1 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO2 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO3 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO4 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO5 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO6 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO7 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO8 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO9 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO10 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMR1 xr g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO11 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO12 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO13 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO14 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO15 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO16 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO17 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO18 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO19 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMO20 xo g s b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMD2 b b b b sg13_hv_pmos w=20u l=1u ng=1 m=1
XMD3 b b b b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO1 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO2 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO3 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO4 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO5 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO6 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO7 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO8 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO9 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO10 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO11 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO12 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO13 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO14 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO15 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO16 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO17 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO18 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO19 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMCO20 do gc xo b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XMD4 b b b b sg13_hv_pmos w=20u l=0.5u ng=1 m=1
.ends mir_pmos_tail
.subckt mir_nmos_bias dr do g gc s b
XMD1 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO1 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO2 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR1 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO3 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR2 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO4 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO5 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO1 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO2 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO3 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO4 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO5 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends mir_nmos_bias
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
.subckt mir_nmos_cmfb dr do g gc s b
XMD1 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO1 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR1 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMR2 xr g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMO2 xo g s b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD2 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
XMD3 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO1 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR1 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCR2 dr gc xr b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO2 do gc xo b sg13_hv_nmos w=5u l=1u ng=1 m=1
XMD4 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends mir_nmos_cmfb
.subckt lna inp inn outp outn vocm ibias vdd vss
Xinput xa xb inp inn tail vdd dp_pmos_input 
Xcascode outn outp pcasc pcasc xa xb tail dp_pmos_cascode 
Xload outn outp gl gl vss vss dp_nmos_load 
Xsense outn sense outp sense vss res_lna_sense 
Xcc gl sense cap_lna_cc 
Xtail pref tail pref pcas vdd vdd mir_pmos_tail 
Xbias ibias pref ibias ncas vss vss mir_nmos_bias 
Xcmfb cmd gl sense vocm ctail vdd dp_pmos_cmfb 
Xcmfb_load cmd gl cmd ncas vss vss mir_nmos_cmfb 
Xmpc ctail_x pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xmpc_cas ctail pcas ctail_x vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xmns pb ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmpb pb pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmpn ncas pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmnn ncas ncas vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
Xmpq pcasc_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpq_cas pcasc pcas pcasc_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmnq pcasc pcasc vss vss sg13_hv_nmos w=6u l=1u ng=1 m=1
Xmnp1 pcas_x1 ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmnp1_cas pcas ncas pcas_x1 vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xmnp2 pcas_x2 ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmnp2_cas pcas ncas pcas_x2 vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xmpp pcas pcas vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends lna
