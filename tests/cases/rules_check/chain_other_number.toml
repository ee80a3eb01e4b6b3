[rules]
"TGO.d" = 0.34
