# two symmetry rows and an unrelated one, as the sign-off configuration writes them
[[spec]]
name = "pin_cap_symmetry"
figure = "symmetry.pin_cap_mismatch_pct"
max = 10

[[spec]]
name = "delay_symmetry"
figure = "symmetry.delay_mismatch_pct"
max = 5

[[spec]]
name = "swing_margin"
figure = "swing.margin_mv"
min = 0
