[cell]
height = 1
