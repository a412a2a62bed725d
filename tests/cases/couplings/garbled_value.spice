.subckt garbled_value da db ga gb s b
Cw0 da ga 1.2x
.ends garbled_value
