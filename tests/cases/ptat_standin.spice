* A stand-in for the PTAT core whose figures are known in closed form, for the arithmetic of the benches in benches/ptat
* iout = standin_i0 (1 + standin_line (vdd - 3.3)), scaled by the lag node in start-up; the supply adds vdd / standin_rsupply
* vptat = standin_v0 (1 + standin_a (T - 27) + standin_b (T - 27)^2)
.subckt ptat iout vptat vdd vss
bout vdd iout i = {standin_i0} * (1 + {standin_line} * (v(vdd, vss) - 3.3)) * (1 + {standin_sense} * (v(lag, vss) / {vdd} - 1))
rlag vdd lag {standin_tau / 1n}
clag lag vss 1n
rsupply vdd vss {standin_rsupply}
bvptat vptat vss v = {standin_v0} * (1 + {standin_a} * (temper - 27) + {standin_b} * (temper - 27) * (temper - 27))
.ends ptat
