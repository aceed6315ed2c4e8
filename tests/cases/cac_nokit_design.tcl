# Test case for sizing/core_cac.tcl: a design file without the kit key
vdd 1.2
