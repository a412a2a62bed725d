.subckt long_capacitor da db ga gb s b
Cw0 da ga 1f m=2
.ends long_capacitor
