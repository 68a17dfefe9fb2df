# another spec

kind = "cells"
kit = "nokit"

[vars]
tracks = 9
