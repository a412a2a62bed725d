* no_ends, cut short
.subckt no_ends da db ga gb s b
Cw0 da ga 1f
