* slow: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.temp 85
.param corner_vdd=3.0
