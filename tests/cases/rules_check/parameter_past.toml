[rules]
"M2.e_w" = 0.395
