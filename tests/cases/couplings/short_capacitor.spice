.subckt short_capacitor da db ga gb s b
Cw0 da ga
.ends short_capacitor
