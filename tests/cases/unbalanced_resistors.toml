# Both A units sit left of both B units, so the A centroid lies two unit pitches left of B's
pattern = "AABB"

[params]
name = "res_unbalanced"
w = 1.0
l = 3.05
units = 2
resistors = 2
connection = "series"
dummies = 1
