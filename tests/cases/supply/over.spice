* blk as an extracted netlist names it: each supply net in pieces NET__N, joined by resistors
.subckt blk vdd vss out nout
X0 out vss vdd__t1 vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
X1 vdd__t2 vss vdd__t2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
X2 vss__t1 vdd nout vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1
X3 vss__t2 vss__t2 vss__t2 vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
Rw0 vdd vdd__n0 5.0
Rw1 vdd__n0 vdd__t1 0.05
Rw2 vdd vdd__t2 1
Rw3 vss vss__t1 4
Rw4 vss vss__t2 1
.ends
