# garbled line

[vars]
tracks = 16
height_um == 5.44
