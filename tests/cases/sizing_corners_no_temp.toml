kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8

[[spec]]
name = "offset"
