[cell]
height = 7.56
colour = "blue"
