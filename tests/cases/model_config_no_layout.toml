name = "lna"

[[cell]]
name = "lna"
layout = ""
schematic = "build/netlist/lna.spice"
