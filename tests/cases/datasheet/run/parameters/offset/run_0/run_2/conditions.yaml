N: 0
corner: tt
filename: offset
iterations: 3.0
