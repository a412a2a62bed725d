# A block parameter set with its own tables beside the rings

[input]
device = "sg13_hv_pmos"
unit_w = 30.0
l = 0.5

[currents]
tail = 0.001

[[ring]]
protects = "dp_pmos_input"
kind = "nwell"
net = "vdd"

[[ring]]
protects = "dp_nmos_load"
kind = "psub"
net = "vss"
