[rules]
"NW.zz" = 0.5
