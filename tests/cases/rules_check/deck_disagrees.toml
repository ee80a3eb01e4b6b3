[rules]
"pSD.i" = 0.30
