* rows_pmos_widest: written by luzprim.primitives.device_rows from luzprim.catalog.DEVICE_ROWS; do not edit
.subckt rows_pmos_widest vdd g1 g2 g3 d1 d2 d3 b
Xdummy_1 b b b b sg13_hv_pmos w=36.3u l=10u ng=1 m=1
Xmp_first_1 d1 g1 vdd b sg13_hv_pmos w=36.3u l=10u ng=1 m=1
Xmp_second_1 d2 g2 vdd b sg13_hv_pmos w=36.3u l=10u ng=1 m=1
Xmp_third_1 d3 g3 vdd b sg13_hv_pmos w=36.3u l=10u ng=1 m=1
Xdummy_2 b b b b sg13_hv_pmos w=36.3u l=10u ng=1 m=1
.ends rows_pmos_widest
