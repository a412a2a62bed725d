* blk with its closing line lost
.subckt blk vdd vss out nout
X0 out vss vdd__t1 vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Rw0 vdd vdd__t1 5.0
