* no_body_port, the body left off the port list
.subckt no_body_port da db ga gb s
X0 s ga da b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 db gb s b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
Cw0 b da 1.9e-15
Cw1 b db 1.9e-15
Cw2 da ga 1.2e-15
Cw3 db gb 1.2e-15
.ends no_body_port
