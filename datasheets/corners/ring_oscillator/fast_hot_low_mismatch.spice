* fast_hot_low: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.temp 85
.param corner_vdd=3.0
