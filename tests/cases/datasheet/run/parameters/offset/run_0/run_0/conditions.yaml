N: 0
corner: tt
filename: offset
iterations: 1.0
