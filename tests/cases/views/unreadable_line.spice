.subckt pair da db ga gb s b
XMA1 da ga s b sg13_hv_pmos w=4u l=0.4u ng=1 m=1
R1 da db 1k
.ends pair
