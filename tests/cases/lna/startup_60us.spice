* The startup bench's former run: 60 us at a 20 ns step, and the output common mode's distance
* from vocm at its end. The comparison test runs these lines after the bench's own run in the
* same ngspice run and reads former_mv.
option sparse
tran 20n 60u
let former_error = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran former find former_error at=60u
let former_mv = 1000 * abs(former)
print former_mv
