kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.26
temp = -40

[[cell]]
name = "stack_small"
layout = "build/tests/layout/stack_small.gds"
schematic = "tests/cases/stack_small.spice"
lef = "build/tests/lef/stack_small.lef"
ports = "INP INN DP DN CG VSS"
