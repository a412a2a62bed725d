[[ring]]
cell = "gr_dp_pmos_input"
protects = "dp_pmos_input"
kind = "nwell"
net = "b"
width = 0.5
