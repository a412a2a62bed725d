Cw0 da ga 1f
.subckt outside da db ga gb s b
.ends outside
