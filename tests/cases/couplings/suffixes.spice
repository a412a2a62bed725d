* suffixes, written as Magic writes its own flat netlist
.subckt suffixes da db ga gb s b
X0 s ga da b sg13_hv_pmos ad=1.36p pd=8.68u
+ as=0.76p ps=4.38u w=4u l=0.5u
C0 da gb 0.30363f $ **FLOATING
C1 db ga 1.2p
C2 da ga 450a
C3 db gb 0.00045P
C4 da b 2e-15
C5 db b 2.0E-15
C6 da s .5f
C7 db s 0.5F
C8 da gb 1.0e-16
.ends
