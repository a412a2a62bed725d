N: 1
corner: slow
filename: offset
iterations: 1.0
