# arrays

empty = []
line = [1, 2, 3]
spread = [
    "a",   # first
    "b",

    # the last one
    "c",
]
nested = [[1, 2], [3, [4, 5]], []]
mixed = [ 0.2 , "x" ,true ]
