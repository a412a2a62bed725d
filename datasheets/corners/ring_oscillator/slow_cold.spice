* slow_cold: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param corner_vdd=3.0
