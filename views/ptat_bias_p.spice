* ptat_bias_p: written by blocks/ptat/ptat.py from its BIAS_STACK; do not edit
.subckt ptat_bias_p vdd vss gp pcas ncas su b
Xdummy_1 b b b b sg13_hv_pmos w=3u l=10u ng=1 m=1
Xmp_pullup_1_1 su_1 vss vdd b sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xmp_pullup_2_1 su_2 vss su_1 b sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xmp_pullup_3_1 su vss su_2 b sg13_hv_pmos w=0.3u l=10u ng=1 m=1
Xdummy_2 b b b b sg13_hv_pmos w=3u l=10u ng=1 m=1
Xdummy_3 b b b b sg13_hv_pmos w=3u l=3u ng=1 m=1
Xmp_ncas_source_cascode_1 ncas pcas ncas_x b sg13_hv_pmos w=3u l=3u ng=1 m=1
Xmp_pcas_diode_1 pcas pcas vdd b sg13_hv_pmos w=0.75u l=3u ng=1 m=1
Xmp_ncas_source_1 ncas_x gp vdd b sg13_hv_pmos w=0.75u l=3u ng=1 m=1
Xdummy_4 b b b b sg13_hv_pmos w=3u l=3u ng=1 m=1
.ends ptat_bias_p
