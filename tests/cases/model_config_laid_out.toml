name = "lna"

[[cell]]
name = "lna"
layout = "build/gds/lna.gds"
schematic = "build/netlist/lna.spice"
