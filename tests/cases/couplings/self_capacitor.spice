.subckt self_capacitor da db ga gb s b
Cw0 da da 1f
.ends self_capacitor
