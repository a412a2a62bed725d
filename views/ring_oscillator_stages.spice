* ring_oscillator_stages: written by luzprim.primitives.stage_rows from blocks/ring_oscillator/ring_oscillator.py and its params.toml; do not edit
.subckt ring_oscillator_stages en probe vdd vss
Xmn_nand_1 nand_x ring_21 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_nand_1 ring_1 ring_21 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_nand_2 ring_1 en nand_x vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_nand_2 ring_1 en vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_2 ring_2 ring_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_2 ring_2 ring_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_3 ring_3 ring_2 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_3 ring_3 ring_2 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_4 ring_4 ring_3 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_4 ring_4 ring_3 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_5 ring_5 ring_4 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_5 ring_5 ring_4 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_6 ring_6 ring_5 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_6 ring_6 ring_5 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_7 ring_7 ring_6 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_7 ring_7 ring_6 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_8 ring_8 ring_7 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_8 ring_8 ring_7 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_9 ring_9 ring_8 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_9 ring_9 ring_8 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_10 ring_10 ring_9 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_10 ring_10 ring_9 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_11 ring_11 ring_10 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_11 ring_11 ring_10 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_12 ring_12 ring_11 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_12 ring_12 ring_11 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_13 ring_13 ring_12 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_13 ring_13 ring_12 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_14 ring_14 ring_13 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_14 ring_14 ring_13 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_15 ring_15 ring_14 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_15 ring_15 ring_14 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_16 ring_16 ring_15 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_16 ring_16 ring_15 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_17 ring_17 ring_16 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_17 ring_17 ring_16 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_18 ring_18 ring_17 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_18 ring_18 ring_17 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_19 ring_19 ring_18 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_19 ring_19 ring_18 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_20 ring_20 ring_19 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_20 ring_20 ring_19 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_inverter_21 ring_21 ring_20 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_inverter_21 ring_21 ring_20 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_buffer_1 buffer_1 ring_21 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_buffer_1 buffer_1 ring_21 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_buffer_2_1 probe buffer_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_buffer_2_1 probe buffer_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xmn_buffer_2_2 probe buffer_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xmp_buffer_2_2 probe buffer_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
.ends ring_oscillator_stages
