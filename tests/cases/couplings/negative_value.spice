.subckt negative_value da db ga gb s b
Cw0 da gb 0.4f
Cw1 da ga -0.5f
.ends negative_value
