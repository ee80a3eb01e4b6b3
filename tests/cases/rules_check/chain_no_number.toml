[rules]
"TGO.e" = 0.86
