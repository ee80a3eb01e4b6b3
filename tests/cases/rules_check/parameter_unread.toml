[rules]
"M2.x_w" = 0.5
