.subckt pair da
XMA1 da sg13_hv_pmos w=4u
.ends pair
