# Test case for bilkora.four_way: a configuration whose power unit is simulated as its schematic.
[[cell]]
name = "pre"
layout = "build/gds/pre.gds"
schematic = "netlist/pre.spice"
parasitics = "c"

[[cell]]
name = "pu"
schematic = "netlist/pu.spice"
