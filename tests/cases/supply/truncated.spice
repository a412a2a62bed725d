* blk cut off inside a device line
.subckt blk vdd vss out nout
X0 out vss
.ends
