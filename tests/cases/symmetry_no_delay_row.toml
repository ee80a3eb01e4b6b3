# the delay row is missing
[[spec]]
name = "pin_cap_symmetry"
figure = "symmetry.pin_cap_mismatch_pct"
max = 10
