* lna_bias_p: written by blocks/lna/bias.py from its BIAS_STACK; do not edit
.subckt lna_bias_p vdd pref pcas ctail pb ncas pcasc b
Xdummy_1 b b b b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_cmfb_tail_1 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_cmfb_tail_2 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_cmfb_tail_3 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_cmfb_tail_4 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_pcasc_source_1 pcasc_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmp_pb_diode_1 pb pb vdd b sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmp_ncas_source_1 ncas pb vdd b sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmp_pcas_diode_1 pcas pcas vdd b sg13_hv_pmos w=2u l=1u ng=1 m=1
Xdummy_2 b b b b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xdummy_3 b b b b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmp_cmfb_tail_cascode_1 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmp_cmfb_tail_cascode_2 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmp_cmfb_tail_cascode_3 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmp_cmfb_tail_cascode_4 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmp_pcasc_source_cascode_1 pcasc pcas pcasc_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xdummy_4 b b b b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
.ends lna_bias_p
