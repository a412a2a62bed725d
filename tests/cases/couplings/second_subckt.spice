.subckt first da db ga gb s b
Cw0 da ga 1f
.ends first
.subckt second da db ga gb s b
Cw0 da ga 1f
.ends second
