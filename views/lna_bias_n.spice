* lna_bias_n: written by blocks/lna/bias.py from its BIAS_STACK; do not edit
.subckt lna_bias_n vss ibias pb ncas pcasc pcas b
Xdummy_1 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmn_pb_sink_1 pb ibias vss b sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmn_pcas_sink1_1 pcas_x1 ibias vss b sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmn_pcas_sink2_1 pcas_x2 ibias vss b sg13_hv_nmos w=5u l=2u ng=1 m=1
Xmn_ncas_diode_1 ncas ncas vss b sg13_hv_nmos w=2u l=2u ng=1 m=1
Xdummy_2 b b b b sg13_hv_nmos w=5u l=2u ng=1 m=1
Xdummy_3 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
Xmn_pcas_sink1_cascode_1 pcas ncas pcas_x1 b sg13_hv_nmos w=5u l=1u ng=1 m=1
Xmn_pcas_sink2_cascode_1 pcas ncas pcas_x2 b sg13_hv_nmos w=5u l=1u ng=1 m=1
Xmn_pcasc_diode_1 pcasc pcasc vss b sg13_hv_nmos w=3u l=1u ng=1 m=1
Xmn_pcasc_diode_2 pcasc pcasc vss b sg13_hv_nmos w=3u l=1u ng=1 m=1
Xdummy_4 b b b b sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends lna_bias_n
