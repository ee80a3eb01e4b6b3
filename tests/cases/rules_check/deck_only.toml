[rules]
"M2.c1" = 0.05
