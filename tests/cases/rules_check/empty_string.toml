[rules]
"Act.b" = ""
