* tt: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param corner_vdd=3.3
