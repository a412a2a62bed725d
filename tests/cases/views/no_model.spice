.subckt pair da
XMA1 da
.ends pair
