kind = "analog"

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "slow"
res = "wcs"
cap = "wcs"
vdd = 1.1
temp = 85
