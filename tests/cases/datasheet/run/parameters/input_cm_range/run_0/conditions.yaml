N: 0
corner: tt
filename: vicm
