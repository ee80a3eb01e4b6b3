[cell]
height = "tall"
