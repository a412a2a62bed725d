N: 1
corner: slow
filename: offset
iterations: 2.0
