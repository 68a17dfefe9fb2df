# key given twice

[vars]
tracks = 16
height_um = 5.44
tracks = 12
