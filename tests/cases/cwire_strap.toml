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
name = "cwire_strap"
layout = "build/tests/cwire/cwire_strap.mag"
schematic = "tests/cases/cwire_strap.spice"
parasitics = "rc"
