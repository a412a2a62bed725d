.subckt pair
.ends pair
