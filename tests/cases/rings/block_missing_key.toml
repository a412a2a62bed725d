[input]
device = "sg13_hv_pmos"

[[ring]]
protects = "dp_pmos_input"
kind = "nwell"
