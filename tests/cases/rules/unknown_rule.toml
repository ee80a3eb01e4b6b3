[rules]
"grid" = 0.005
"height" = 7.56
