N: 1
corner: slow
filename: offset
iterations: 3.0
