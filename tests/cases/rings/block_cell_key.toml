[input]
device = "sg13_hv_pmos"

[[ring]]
cell = "gr_dp_pmos_input"
protects = "dp_pmos_input"
kind = "nwell"
net = "vdd"
