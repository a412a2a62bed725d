* The offset bench's former search: one DC sweep of the open loop from -80 to 80 mV in 4 mV
* steps, 41 points, each from the one before. The comparison test runs these lines after the
* bench's own search in the same ngspice run and reads sweep_mv.
dc Vdiff -80m 80m 4m
meas dc sweep_v when v(outp)=v(outn)
let sweep_mv = 1000 * sweep_v
print sweep_mv
