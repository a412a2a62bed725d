* ptat: written by blocks/ptat/ptat.py from the catalog and blocks/ptat/params.toml; do not edit
.subckt ptat iout vptat vdd vss
Xpair_MD1 vss vss vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO1 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO2 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO3 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO4 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO5 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO6 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO7 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO8 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MR1 gn gn vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO9 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO10 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO11 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO12 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO13 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO14 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO15 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO16 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MR2 gn gn vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MR3 gn gn vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO17 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO18 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO19 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO20 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO21 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO22 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO23 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO24 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MR4 gn gn vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO25 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO26 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO27 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO28 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO29 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO30 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO31 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MO32 wide gn rs vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xpair_MD2 vss vss vss vss sg13_hv_nmos w=24u l=2u ng=1 m=1
Xmirror_MD1 vdd vdd vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO3_1 xmirror_xo3 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_1 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_2 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO3_2 xmirror_xo3 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_3 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_4 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO1_1 xmirror_xo1 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MR1 xmirror_xr gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MR2 xmirror_xr gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO1_2 xmirror_xo1 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_5 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_6 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO3_3 xmirror_xo3 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_7 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO2_8 xmirror_xo2 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MO3_4 xmirror_xo3 gp vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MD2 vdd vdd vdd vdd sg13_hv_pmos w=6u l=3u ng=1 m=1
Xmirror_MD3 vdd vdd vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO3_1 vptat pcas xmirror_xo3 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_1 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_2 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO3_2 vptat pcas xmirror_xo3 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_3 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_4 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO1_1 gn pcas xmirror_xo1 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCR1 gp pcas xmirror_xr vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCR2 gp pcas xmirror_xr vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO1_2 gn pcas xmirror_xo1 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_5 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_6 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO3_3 vptat pcas xmirror_xo3 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_7 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO2_8 iout pcas xmirror_xo2 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MCO3_4 vptat pcas xmirror_xo3 vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xmirror_MD4 vdd vdd vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xres_RA1 rs xres_a_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RA2 vss xres_a_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RB1 vptat xres_b_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RB2 vptat_1 xres_b_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RC1 vptat_1 xres_c_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RC2 vptat_2 xres_c_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RD1 vptat_2 xres_d_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RD2 vptat_3 xres_d_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RE1 vptat_3 xres_e_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RE2 vptat_4 xres_e_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RF1 vptat_4 xres_f_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RF2 vptat_5 xres_f_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RG1 vptat_5 xres_g_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RG2 vptat_6 xres_g_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RH1 vptat_6 xres_h_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RH2 vptat_7 xres_h_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RI1 vptat_7 xres_i_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_RI2 vss xres_i_1 vss rppd w=1u l=23.9u m=1 b=0
Xres_dummy1 vss vss vss rppd w=1u l=23.9u m=1 b=0
Xres_dummy2 vss vss vss rppd w=1u l=23.9u m=1 b=0
Xbias_p_dummy_1 vdd vdd vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
Xbias_p_mp_pullup_1_1 xbias_p_su_1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xbias_p_mp_pullup_2_1 xbias_p_su_2 vss xbias_p_su_1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xbias_p_mp_pullup_3_1 su vss xbias_p_su_2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xbias_p_dummy_2 vdd vdd vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
Xbias_p_dummy_3 vdd vdd vdd vdd sg13_hv_pmos w=3u l=3u ng=1 m=1
Xbias_p_mp_ncas_source_cascode_1 ncas pcas xbias_p_ncas_x vdd sg13_hv_pmos w=3u l=3u ng=1 m=1
Xbias_p_mp_pcas_diode_1 pcas pcas vdd vdd sg13_hv_pmos w=0.75u l=3u ng=1 m=1
Xbias_p_mp_ncas_source_1 xbias_p_ncas_x gp vdd vdd sg13_hv_pmos w=0.75u l=3u ng=1 m=1
Xbias_p_dummy_4 vdd vdd vdd vdd sg13_hv_pmos w=3u l=3u ng=1 m=1
Xbias_n_dummy_1 vss vss vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_1 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_2 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_3 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_4 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_5 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink_6 pcas gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_1 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_2 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_3 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_4 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_5 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_6 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_7 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_8 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_mn_start_sense_9 su gn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_dummy_2 vss vss vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Xbias_n_dummy_3 vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=1
Xbias_n_mn_cascode_1 gp ncas wide vss sg13_hv_nmos w=8u l=1u ng=1 m=1
Xbias_n_mn_start_gate_1 gp su vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
Xbias_n_mn_start_cascode_1 pcas su vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
Xbias_n_mn_ncas_diode_upper_1 ncas ncas xbias_n_ncas_m vss sg13_hv_nmos w=1u l=1u ng=1 m=1
Xbias_n_mn_ncas_diode_lower_1 xbias_n_ncas_m xbias_n_ncas_m vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
Xbias_n_dummy_4 vss vss vss vss sg13_hv_nmos w=8u l=1u ng=1 m=1
.ends ptat
