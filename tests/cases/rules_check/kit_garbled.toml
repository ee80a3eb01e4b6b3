[rules]
"Gat.a" = 0.13
