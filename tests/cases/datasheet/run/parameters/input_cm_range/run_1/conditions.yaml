N: 1
corner: slow
filename: vicm
