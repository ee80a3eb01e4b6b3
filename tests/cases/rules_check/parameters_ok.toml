[rules]
"M2.e" = 0.24
"M2.e_w" = 0.39
"M2.e_cr" = 1.0
