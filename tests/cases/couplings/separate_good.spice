* separate_good, extracted by Magic
.subckt separate_good da db ga gb sa sb b
X0 sa ga da b sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X1 db gb sb b sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X2 b b b b sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.5u pre_layout=0
Cw0 b da 2.9e-15
Cw1 b db 2.8e-15
Cw2 b ga 6.3e-15
Cw3 b gb 6.4e-15
Cw4 b sa 2.5e-15
Cw5 b sb 2.4e-15
Cw6 da ga 1.85e-15
Cw7 da gb 5.0e-16
Cw8 da sa 1.2e-14
Cw9 da sb 1.6e-15
Cw10 db ga 4.7e-16
Cw11 db gb 1.9e-15
Cw12 db sa 1.6e-15
Cw13 db sb 1.25e-14
Cw14 ga gb 1.07e-14
Cw15 ga sa 1.7e-15
Cw16 gb sb 1.75e-15
Cw17 sa sb 1.45e-14
Cw18 sa untied_substrate 6.0e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends separate_good
