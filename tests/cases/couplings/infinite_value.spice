.subckt infinite_value da db ga gb s b
Cw0 da ga 1e400
.ends infinite_value
