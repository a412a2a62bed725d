* ring_oscillator: written by blocks/ring_oscillator/ring_oscillator.py from blocks/ring_oscillator/params.toml; do not edit
.subckt ring_oscillator en probe vdd vss
Xstages_mn_nand_1 xstages_nand_x xstages_ring_21 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_nand_1 xstages_ring_1 xstages_ring_21 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_nand_2 xstages_ring_1 en xstages_nand_x vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_nand_2 xstages_ring_1 en vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_2 xstages_ring_2 xstages_ring_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_2 xstages_ring_2 xstages_ring_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_3 xstages_ring_3 xstages_ring_2 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_3 xstages_ring_3 xstages_ring_2 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_4 xstages_ring_4 xstages_ring_3 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_4 xstages_ring_4 xstages_ring_3 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_5 xstages_ring_5 xstages_ring_4 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_5 xstages_ring_5 xstages_ring_4 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_6 xstages_ring_6 xstages_ring_5 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_6 xstages_ring_6 xstages_ring_5 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_7 xstages_ring_7 xstages_ring_6 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_7 xstages_ring_7 xstages_ring_6 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_8 xstages_ring_8 xstages_ring_7 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_8 xstages_ring_8 xstages_ring_7 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_9 xstages_ring_9 xstages_ring_8 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_9 xstages_ring_9 xstages_ring_8 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_10 xstages_ring_10 xstages_ring_9 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_10 xstages_ring_10 xstages_ring_9 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_11 xstages_ring_11 xstages_ring_10 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_11 xstages_ring_11 xstages_ring_10 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_12 xstages_ring_12 xstages_ring_11 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_12 xstages_ring_12 xstages_ring_11 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_13 xstages_ring_13 xstages_ring_12 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_13 xstages_ring_13 xstages_ring_12 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_14 xstages_ring_14 xstages_ring_13 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_14 xstages_ring_14 xstages_ring_13 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_15 xstages_ring_15 xstages_ring_14 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_15 xstages_ring_15 xstages_ring_14 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_16 xstages_ring_16 xstages_ring_15 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_16 xstages_ring_16 xstages_ring_15 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_17 xstages_ring_17 xstages_ring_16 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_17 xstages_ring_17 xstages_ring_16 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_18 xstages_ring_18 xstages_ring_17 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_18 xstages_ring_18 xstages_ring_17 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_19 xstages_ring_19 xstages_ring_18 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_19 xstages_ring_19 xstages_ring_18 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_20 xstages_ring_20 xstages_ring_19 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_20 xstages_ring_20 xstages_ring_19 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_inverter_21 xstages_ring_21 xstages_ring_20 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_inverter_21 xstages_ring_21 xstages_ring_20 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_buffer_1 xstages_buffer_1 xstages_ring_21 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_buffer_1 xstages_buffer_1 xstages_ring_21 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_buffer_2_1 probe xstages_buffer_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_buffer_2_1 probe xstages_buffer_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
Xstages_mn_buffer_2_2 probe xstages_buffer_1 vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1 m=1
Xstages_mp_buffer_2_2 probe xstages_buffer_1 vdd vdd sg13_hv_pmos w=1u l=1.5u ng=1 m=1
.ends ring_oscillator
