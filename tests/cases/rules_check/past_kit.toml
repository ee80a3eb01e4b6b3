[rules]
"Act.b" = 0.215
