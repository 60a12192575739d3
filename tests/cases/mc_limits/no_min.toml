kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "sat_margin"
figure = "selfbias.sat_margin_v"
unit = "V"
samples = 40
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
