kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "sat_margin"
figure = "selfbias.sat_margin_v"
min = 0.05
unit = "V"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "sat_margin"
figure = "selfbias.sat_margin_v"
min = 0.04
unit = "V"
