# escape outside the supported set

pin_layer = "li\q1"
