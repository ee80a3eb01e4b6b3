[rules]
"NW.a" = 0.62

[cell]
height = 5.04
