kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_window"
figure = "sp.s21_mid_db"
min = 10
max = 20
unit = "dB"

[[spec]]
name = "nf"
figure = "nf.nf_max_db"
max = 2.75
unit = "dB"

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 11
unit = "dB"
samples = 30

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 12.5
unit = "dB"

[[corner]]
name = "fast_cold"
process = "ff"
hbt = "bcs"
res = "wcs"
cap = "bcs"
vdd = 1.3
temp = -20

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "wcs"
res = "bcs"
cap = "wcs"
vdd = 1.1
temp = 85

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25
