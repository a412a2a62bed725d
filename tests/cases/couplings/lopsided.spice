* lopsided, extracted by Magic
.subckt lopsided da db ga gb s b
X0 s ga da b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 db gb s b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
Cw0 b da 1.9e-15
Cw1 b db 1.9e-15
Cw2 b ga 1.6e-15
Cw3 b gb 1.6e-15
Cw4 da ga 1.2e-15
Cw5 da gb 5.0e-16
Cw6 da s 5.0e-15
Cw7 db gb 1.2e-15
Cw8 db s 5.0e-15
Cw9 ga s 3.0e-16
Cw10 gb s 3.0e-16
Rfloat0 untied_substrate 0 1e15
.ends lopsided
