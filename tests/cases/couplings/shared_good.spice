* shared_good, extracted by Magic
.subckt shared_good da db ga gb s b
X0 s ga da b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 db gb s b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 b b b b sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.5u pre_layout=0
Cw0 b da 1.9e-15
Cw1 b db 1.8e-15
Cw2 b ga 1.6e-15
Cw3 b gb 1.62e-15
Cw4 b s 5.8e-16
Cw5 b untied_substrate 4.2e-16
Cw6 da db 3.4e-16
Cw7 da ga 1.0e-15
Cw8 da gb 3.7e-16
Cw9 da s 5.0e-15
Cw10 db ga 4.0e-16
Cw11 db gb 1.2e-15
Cw12 db s 5.2e-15
Cw13 ga da 2.5e-16
Cw14 ga gb 6.4e-15
Cw15 ga s 3.1e-16
Cw16 gb s 3.0e-16
Cw17 s 0 2.0e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends shared_good
