name = "lna"

[[spec]]
name = "idd_mismatch"
figure = "supply.idd_ma"
max = 2
unit = "mA"
samples = 3
about = "supply current, every mismatch sample"
cell = "lna"

[[cell]]
name = "lna"
parasitics = "c"
