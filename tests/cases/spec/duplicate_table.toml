# table given twice

[vars]
tracks = 16

[vars]
height_um = 5.44
