.subckt wrong_ends da db ga gb s b
Cw0 da ga 1f
.ends other
