# The active unit in row 2, column 1 sits 100 nm right of its place on the pitch
row = 2
column = 1
shift = [100, 0]

[params]
name = "cap_offset"
w = 5.0
rows = 2
columns = 2
