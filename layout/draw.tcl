namespace eval stack {
    variable here [file dirname [file normalize [info script]]]

    # Magic region size, region spacing, spacing in a large array and the
    # row and column count past which an array is large (Cnt.b1, Vn.b1).
    variable cuts {
        ndc  {160 180 200 4}
        psc  {160 180 200 4}
        pc   {160 180 200 4}
        via1 {200 210 280 3}
        via2 {200 210 280 3}
        via3 {200 210 280 3}
        via4 {200 210 280 3}
        via5 {620 220 220 0}
        via6 {1900 60 60 0}
    }

    # Metal past a cut region that the upper metal's overlap rule asks for
    variable inset {via1 50 via2 50 via3 50 via4 50 via5 320 via6 100}
}

foreach library {dictfile geometry} {
    source [file join $stack::here .. sizing lib $library.tcl]
}
namespace eval stack {
    namespace import ::geometry::*
}

# DRAWING HELPERS
proc stack::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc stack::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc stack::strip {layer width y0 y1} {
    set half [expr {$width / 2}]
    rect $layer -$half $y0 $half $y1
}

proc stack::write_cell {name} {
    box 0 0 0 0
    save $name
}

# Fills the area with as many cut regions as fit, centred on the 5 nm grid.
# Returns the count and the bounding box of what was placed.
proc stack::fill {type x0 y0 x1 y1} {
    variable cuts
    lassign [dict get $cuts $type] size space large_space large_count
    set fit {{span size space} {expr {($span < $size) ? 0 : ($span - $size) / ($size + $space) + 1}}}
    set columns [apply $fit [expr {$x1 - $x0}] $size $space]
    set rows [apply $fit [expr {$y1 - $y0}] $size $space]
    if {$large_count > 0 && $columns > $large_count && $rows > $large_count} {
        set space $large_space
        set columns [apply $fit [expr {$x1 - $x0}] $size $space]
        set rows [apply $fit [expr {$y1 - $y0}] $size $space]
    }
    if {$columns == 0 || $rows == 0} {
        return [list 0 0 0 0 0]
    }
    set pitch [expr {$size + $space}]
    set left [expr {$x0 + (($x1 - $x0 - $columns * $pitch + $space) / 10) * 5}]
    set bottom [expr {$y0 + (($y1 - $y0 - $rows * $pitch + $space) / 10) * 5}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$left + $i * $pitch}]
            set y [expr {$bottom + $j * $pitch}]
            rect $type $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
    set right [expr {$left + $columns * $pitch - $space}]
    set top [expr {$bottom + $rows * $pitch - $space}]
    return [list [expr {$columns * $rows}] $left $bottom $right $top]
}

# Via1 to Via4 between two centred strips of the given widths. The 45 nm
# inset gives every cut 50 nm of metal all round, so no end cap is needed.
proc stack::fill_between {type width_a width_b y0 y1} {
    set half [expr {min($width_a, $width_b) / 2 - 45}]
    return [lindex [fill $type -$half [expr {$y0 + 45}] $half [expr {$y1 - 45}]] 0]
}

proc stack::place {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

proc stack::pin {name index layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Via stack from metal level low to high over a box, each cut array inset
# far enough for the metals' overlap rules. Returns the cuts of each level.
proc stack::post {x0 y0 x1 y1 low high} {
    variable inset
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
    }
    set placed [dict create]
    for {set level $low} {$level < $high} {incr level} {
        set cut [dict get $inset via$level]
        dict set placed via$level [lindex [fill via$level [expr {$x0 + $cut}] [expr {$y0 + $cut}] \
            [expr {$x1 - $cut}] [expr {$y1 - $cut}]] 0]
    }
    return $placed
}
