kind = "analog"
kit = "ihp-sg13g2"

# a corner and a sub-table that reuse the row's name and key
[[corner]]
name = "sat_margin"
min = 0.5

[[ spec ]]  # binding row
name = 'sat_margin'
figure = "selfbias.sat_margin_v"
min = +0.050  # V
unit = "V"
at = {vdd = 1.32, min = 9}

[spec.extra]
name = "sat_margin"
min = 0.7

[[spec]]
name = "gain"
min = 1_000
