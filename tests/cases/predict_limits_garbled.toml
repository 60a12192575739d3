kind = "analog"

[[corner]]
name = "tt"
process = "tt" "ss"
vdd = 1.2
temp = 27
