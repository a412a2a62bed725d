[input]
device = "sg13_hv_pmos"
unit_w = 30.0
l = 0.5
