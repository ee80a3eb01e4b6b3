[rules]
"grid" = 0.005
"NW.a" = 0.62
"NW.b1" = 1.80
"NW.c" = 0.31
"Act.a" = 0.15
"Act.b" = 0.21
"M2.a" = 0.20
"M2.b" = 0.21
"M2.d" = 0.144
