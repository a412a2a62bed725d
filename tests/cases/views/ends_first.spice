.ends pair
.subckt pair da db
.ends pair
