name = "lna"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 2
unit = "mA"
at = {vdd = 0.9}
about = "supply current at 0.9 V"
cell = "lna"

[[spec]]
name = "gain_drop"
figure = "supply.gain_drop_db"
max = 1
unit = "dB"
stretch = true
about = "fall of S21 at a low supply"
cell = "lna"

[[spec]]
name = "idd_mismatch_hot"
figure = "supply.idd_ma"
max = 2
unit = "mA"
samples = 3
at = {vdd = 0.9}
corners = ["slow_hot"]
reason = "made-up row of the tests"
about = "supply current at 0.9 V, every mismatch sample at slow_hot"
cell = "lna"

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 16
unit = "dB"
samples = 2
about = "least S21 over the band, every mismatch sample"
cell = "lna"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -25
unit = "dBm"
stretch = true
about = "input 1 dB compression point"
cell = "lna"
