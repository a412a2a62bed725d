* fast: written by luzprim.datasheet from the sign-off limits; do not edit
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -20
.param corner_vdd=3.6
