* A stand-in for the ring-oscillator probe whose figures are known in closed form, for the arithmetic of the benches in benches/ring_oscillator
* probe: a trapezoid wave from standin_low to standin_high, first rising at standin_delay, standin_width at the top, standin_edge each edge
* its swing times v(scale), which steps from standin_before to standin_after at standin_switch; the supply draws standin_current
.subckt ring_oscillator en probe vdd vss
vraw raw vss pulse(0 1 {standin_delay} {standin_edge} {standin_edge} {standin_width} {standin_period})
vscale scale vss pwl(0 {standin_before} {standin_switch} {standin_before} {standin_switch + 1p} {standin_after})
bprobe probe vss v = {standin_low} + ({standin_high} - {standin_low}) * v(raw) * v(scale)
isupply vdd vss dc {standin_current}
ren en vss 1g
.ends ring_oscillator
