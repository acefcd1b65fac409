kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8v
temp = 27
