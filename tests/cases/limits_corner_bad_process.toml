kind = "analog"

[[corner]]
name = "slow_hot"
process = "slow"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.1
temp = 85
