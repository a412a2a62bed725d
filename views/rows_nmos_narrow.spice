* rows_nmos_narrow: written by luzprim.primitives.device_rows from luzprim.catalog.DEVICE_ROWS; do not edit
.subckt rows_nmos_narrow vss g1 g2 d1 d2 d3 b
Xdummy_1 b b b b sg13_hv_nmos w=5u l=10u ng=1 m=1
Xmn_narrow_long_1 d2 g2 vss b sg13_hv_nmos w=0.3u l=10u ng=1 m=1
Xdummy_2 b b b b sg13_hv_nmos w=5u l=10u ng=1 m=1
Xdummy_3 b b b b sg13_hv_nmos w=5u l=0.45u ng=1 m=1
Xmn_wide_1 d3 g1 vss b sg13_hv_nmos w=5u l=0.45u ng=1 m=1
Xmn_narrow_1 d1 g1 vss b sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Xdummy_4 b b b b sg13_hv_nmos w=5u l=0.45u ng=1 m=1
.ends rows_nmos_narrow
