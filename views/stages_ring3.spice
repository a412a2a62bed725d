* stages_ring3: written by luzprim.primitives.stage_rows from luzprim.catalog.STAGE_ROWS; do not edit
.subckt stages_ring3 en probe vdd vss
Xmn_nand_1 nand_x ring_3 vss vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_nand_1 ring_1 ring_3 vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
Xmn_nand_2 ring_1 en nand_x vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_nand_2 ring_1 en vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
Xmn_inverter_2 ring_2 ring_1 vss vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_inverter_2 ring_2 ring_1 vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
Xmn_inverter_3 ring_3 ring_2 vss vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_inverter_3 ring_3 ring_2 vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
Xmn_buffer_1 probe ring_3 vss vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_buffer_1 probe ring_3 vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
Xmn_buffer_2 probe ring_3 vss vss sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1
Xmp_buffer_2 probe ring_3 vdd vdd sg13_hv_pmos w=0.3u l=0.9u ng=1 m=1
.ends stages_ring3
