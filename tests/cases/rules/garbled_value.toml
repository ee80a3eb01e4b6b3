[rules]
"grid" = 0.005
"NW.b1" = "1.80um"
