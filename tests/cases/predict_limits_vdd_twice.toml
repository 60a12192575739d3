kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
vdd = 1.08
