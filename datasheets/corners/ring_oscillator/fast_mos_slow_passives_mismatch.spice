* fast_mos_slow_passives: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.temp -20
.param corner_vdd=3.6
