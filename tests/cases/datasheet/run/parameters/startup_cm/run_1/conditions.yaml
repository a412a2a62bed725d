N: 1
corner: slow
filename: startup
