kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.9
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 0.855
temp = 70

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 16
unit = "dB"
about = "least S21 over the band"
cell = "lna"

[[spec]]
name = "nf"
figure = "nf.nf_max_db"
max = 3.5
unit = "dB"
about = "largest noise figure over the band"
cell = "lna"

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 40000
unit = "um2"
stretch = true
about = "layout area"
cell = "lna"
