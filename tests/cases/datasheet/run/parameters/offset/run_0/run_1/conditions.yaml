N: 0
corner: tt
filename: offset
iterations: 2.0
