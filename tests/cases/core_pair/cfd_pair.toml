kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

# the pair's netlist from tests/cases/core_pair; cleared to extract the layout itself
[vars]
netlist = "build/core_pair/cfd_pair.merged.spice"

[library]
cells = ["cfd_pair"]

[[cell]]
name = "cfd_pair"
layout = "build/core_pair/cfd_pair.gds"
schematic = "build/core_pair/cfd_pair.schematic.spice"
lef = ["build/core_pair/cfd_pair.lef"]
parasitics = "c"
extracted = "$netlist"
