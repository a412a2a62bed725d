# The reference unit sits at the left end of the row, so its centroid lies left of the outputs'
patterns = ["ROOOO"]

[params]
name = "mir_unbalanced"
device = "sg13_hv_pmos"
w = 4.0
l = 1.0
l_cascode = 0.5
ref = 1
out = 4
