# a spec row cut short
[[spec]]
name = "pin_cap_symmetry
max = 10
