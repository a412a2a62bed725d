* slow_mos_fast_passives: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param corner_vdd=3.0
