* ptat_bias_n: written by blocks/ptat/ptat.py from its BIAS_STACK; do not edit
.subckt ptat_bias_n vss gn gp pcas ncas wide su b
Xdummy_1 b b b b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_1 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_2 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_3 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_4 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_5 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_pcas_sink_6 pcas gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_1 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_2 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_3 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_4 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_5 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_6 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_7 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_8 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xmn_start_sense_9 su gn vss b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xdummy_2 b b b b sg13_hv_nmos w=8u l=2u ng=1 m=1
Xdummy_3 b b b b sg13_hv_nmos w=8u l=1u ng=1 m=1
Xmn_cascode_1 gp ncas wide b sg13_hv_nmos w=8u l=1u ng=1 m=1
Xmn_start_gate_1 gp su vss b sg13_hv_nmos w=2u l=1u ng=1 m=1
Xmn_start_cascode_1 pcas su vss b sg13_hv_nmos w=2u l=1u ng=1 m=1
Xmn_ncas_diode_upper_1 ncas ncas ncas_m b sg13_hv_nmos w=1u l=1u ng=1 m=1
Xmn_ncas_diode_lower_1 ncas_m ncas_m vss b sg13_hv_nmos w=1u l=1u ng=1 m=1
Xdummy_4 b b b b sg13_hv_nmos w=8u l=1u ng=1 m=1
.ends ptat_bias_n
