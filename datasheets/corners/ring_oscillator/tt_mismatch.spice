* tt: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.param corner_vdd=3.3
