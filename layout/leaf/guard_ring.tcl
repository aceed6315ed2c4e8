namespace eval leaf {}

# p+ substrate ring of the given width around an inner box whose lower-left
# corner is the origin, contacted all round and covered in Metal1.
proc leaf::guard_ring {name inner_width inner_height width} {
    load $name
    set right [expr {$inner_width + $width}]
    set top [expr {$inner_height + $width}]
    set sides [list \
        [list -$width -$width $right 0] \
        [list -$width $inner_height $right $top] \
        [list -$width 0 0 $inner_height] \
        [list $inner_width 0 $right $inner_height]]
    foreach side $sides {
        stack::rect psd {*}$side
        stack::rect m1 {*}$side
    }

    # CONTACTS
    set placed 0
    foreach side [lrange $sides 0 1] {
        lassign $side x0 y0 x1 y1
        incr placed [lindex [stack::fill psc [expr {$x0 + 70}] [expr {$y0 + 70}] \
            [expr {$x1 - 70}] [expr {$y1 - 70}]] 0]
    }
    foreach side [lrange $sides 2 3] {
        lassign $side x0 y0 x1 y1
        incr placed [lindex [stack::fill psc [expr {$x0 + 70}] [expr {$y0 + 110}] \
            [expr {$x1 - 70}] [expr {$y1 - 110}]] 0]
    }

    stack::write_cell $name
    return $placed
}
