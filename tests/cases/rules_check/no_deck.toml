[rules]
"NW.e" = 0.24
