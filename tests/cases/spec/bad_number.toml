# number with two points

[vars]
grid_um = 1.2.3
