[rules]
