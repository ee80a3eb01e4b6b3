[rules]
"Cnt.f" = 0.11
