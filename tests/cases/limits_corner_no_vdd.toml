kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
temp = 85

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 12.5
