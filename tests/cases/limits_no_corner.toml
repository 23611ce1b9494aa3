kind = "analog"

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 12.5
