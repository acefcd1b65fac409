[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
cap = "highest"
