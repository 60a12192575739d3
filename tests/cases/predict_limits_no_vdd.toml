kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
temp = 125
cap = "wcs"

[[spec]]
name = "gain"
min = 50
