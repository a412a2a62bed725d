* lna_bias_p: written by blocks/lna/bias.py from its BIAS_STACK; do not edit
.subckt lna_bias_p vdd pref pcas ctail pb ncas pcasc b
Xdummy_1 b b b b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpc_1 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpc_2 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpc_3 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpc_4 ctail_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpq_1 pcasc_x pref vdd b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xmpb_1 pb pb vdd b sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmpn_1 ncas pb vdd b sg13_hv_pmos w=4u l=1u ng=1 m=1
Xmpp_1 pcas pcas vdd b sg13_hv_pmos w=2u l=1u ng=1 m=1
Xdummy_2 b b b b sg13_hv_pmos w=5u l=1u ng=1 m=1
Xdummy_3 b b b b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmpc_cas_1 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmpc_cas_2 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmpc_cas_3 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmpc_cas_4 ctail pcas ctail_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xmpq_cas_1 pcasc pcas pcasc_x b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xdummy_4 b b b b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
.ends lna_bias_p
