.subckt pair da db
.subckt inner a b
.ends inner
.ends pair
