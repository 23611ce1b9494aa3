kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typical"
process = "tt"
vdd = 1.3
temp = 25
