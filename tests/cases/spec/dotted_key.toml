# dotted key

vars.tracks = 16
