# Every row puts both A units left of both B units, so the A centroid sits left of B
patterns = ["AABB", "AABB"]

[params]
name = "dp_unbalanced"
device = "sg13_hv_pmos"
w = 4.0
l = 0.5
units = 4
rows = 2
dummies = 1
