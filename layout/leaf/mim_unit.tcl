namespace eval leaf {}

# One cap_cmim unit with its lower-left MIM corner at the origin. The Metal5
# and TopMetal1 plates keep 600 nm around the MIM (MIM.c), so units placed
# 1.2 um apart share both plates. The Vmim field sits 200 nm inside the MIM,
# as the kit's generator draws it.
# low below 5 stacks the bottom plate down to that metal: drawn metal density
# under the plate, on the plate's own net. Below Metal5 each level is two
# strips 600 nm apart (Mn.f), since Metal1 to Metal4 wider than 30 um need
# slits (Slt.c). The strips carry no current but their own charge, so a 2 um
# square of cuts at each strip's centre joins them, which keeps the cell's cut
# count, and with it drc and extraction time, small.
proc leaf::mim_unit {name width length {low 5}} {
    load $name
    stack::rect m5 -600 -600 [expr {$width + 600}] [expr {$length + 600}]
    if {$low < 5} {
        set middle [expr {($width / 20) * 10}]
        set y [expr {($length / 20) * 10}]
        foreach {x0 x1} [list -600 [expr {$middle - 300}] [expr {$middle + 300}] [expr {$width + 600}]] {
            set x [expr {(($x0 + $x1) / 20) * 10}]
            for {set level $low} {$level < 5} {incr level} {
                stack::rect m$level $x0 -600 $x1 [expr {$length + 600}]
                stack::fill via$level [expr {$x - 1000}] [expr {$y - 1000}] [expr {$x + 1000}] [expr {$y + 1000}]
            }
        }
    }
    stack::rect m6 -600 -600 [expr {$width + 600}] [expr {$length + 600}]
    stack::rect mimcap 0 0 $width $length
    stack::rect mimcc 200 200 [expr {$width - 200}] [expr {$length - 200}]
    stack::write_cell $name
    return {}
}
