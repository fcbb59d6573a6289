[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"
