kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "settle"
figure = "selfbias.settle_us"
max = 2.0
unit = "us"
corners = ["tt", "ss_hot"]

[[spec]]
name = "charge_gain"
figure = "charge.gain_mv_per_e"
min = 1.0  # per electron
unit = "mV/e"
