.subckt unknown_line da db ga gb s b
Cw0 da ga 1f
L0 da ga 1n
.ends unknown_line
