namespace eval leaf {}

# One cap_cmim unit with its lower-left MIM corner at the origin. The Metal5
# and TopMetal1 plates keep 600 nm around the MIM (MIM.c), so units placed
# 1.2 um apart share both plates. The Vmim field sits 200 nm inside the MIM,
# as the kit's generator draws it.
proc leaf::mim_unit {name width length} {
    load $name
    stack::rect m5 -600 -600 [expr {$width + 600}] [expr {$length + 600}]
    stack::rect m6 -600 -600 [expr {$width + 600}] [expr {$length + 600}]
    stack::rect mimcap 0 0 $width $length
    stack::rect mimcc 200 200 [expr {$width - 200}] [expr {$length - 200}]
    stack::write_cell $name
    return {}
}
