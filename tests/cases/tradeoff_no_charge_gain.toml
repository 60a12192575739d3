kind = "analog"

[[spec]]
name = "settle"
figure = "selfbias.settle_us"
max = 2.0
unit = "us"

[[corner]]
name = "charge_gain"
min = 1.0
unit = "mV/e"
