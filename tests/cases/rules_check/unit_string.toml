[rules]
"Act.b" = "0.21um"
