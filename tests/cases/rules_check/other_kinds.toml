[rules]
"NW.b1" = true
"Act.a" = [0.15]
"Act.b" = inf
NW.c = 0.31
