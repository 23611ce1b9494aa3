kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = "twelve"
