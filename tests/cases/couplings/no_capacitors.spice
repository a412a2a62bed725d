* no_capacitors, extracted by Magic
.subckt no_capacitors da db ga gb s b
X0 s ga da b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 db gb s b sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
Rfloat0 untied_substrate 0 1e15
.ends no_capacitors
