kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "sat_margin"
figure = "selfbias.sat_margin_v"
min = 0.05
unit = "V"
min = 0.04
