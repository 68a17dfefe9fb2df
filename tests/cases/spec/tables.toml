# tables and arrays of tables

kind = "cells"

[[corner]]
name = "tt"

[limits]
max = 5

[[corner]]   # second corner
name = "ss"

[[empty]]
