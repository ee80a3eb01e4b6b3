[rules]
"NW.a" = 0.62
"NW.b1 = 1.80
