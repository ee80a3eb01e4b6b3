[rules]
"TGO.b" = 0.27
