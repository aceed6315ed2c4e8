namespace eval leaf {}

# Tile of thin-oxide NMOS capacitor fingers with the terminals of leaf::mim_unit. Every strip
# climbs to a Metal5 sheet (BOT) and the gates to a TopMetal1 sheet (TOP), through Metal5
# islands in holes of the Metal5 sheet. Both sheets reach 600 nm past the tile, so tiles placed
# 1.2 um apart share them. The p+ taps keep Metal1 of their own, apart from the strips, because the
# strips can be a net other than the substrate.
proc leaf::moscap {name fingers rows width length} {
    set geo [geometry::moscap $fingers $rows $width $length]
    dict with geo {}
    lassign $size right top
    load $name

    # ROWS
    foreach low $diffusion {
        set high [expr {$low + $width}]
        stack::rect ndiff 0 $low $right $high
        for {set k 0} {$k < $fingers} {incr k} {
            set x [expr {$first + $k * $pitch}]
            stack::rect nfet $x $low [expr {$x + $length}] $high
            stack::rect poly $x [expr {$low - 180}] [expr {$x + $length}] $low
            stack::rect poly $x $high [expr {$x + $length}] [expr {$high + 180}]
        }

        # STRIPS
        if {$plate} {
            stack::rect m1 0 [expr {$low + 20}] $right [expr {$high - 20}]
            foreach level {2 3 4 5} {
                stack::rect m$level 0 [expr {$low + 40}] $right [expr {$high - 40}]
            }
            foreach via {via2 via3 via4} {
                stack::fill $via 50 [expr {$low + 40}] [expr {$right - 50}] [expr {$high - 40}]
            }
        }
        foreach centre $centres {
            stack::fill ndc [expr {$centre - 80}] [expr {$low + 70}] [expr {$centre + 80}] [expr {$high - 70}]
            if {$plate} {
                stack::fill via1 [expr {$centre - 100}] [expr {$low + 50}] [expr {$centre + 100}] [expr {$high - 50}]
                continue
            }
            stack::rect m1 [expr {$centre - 130}] [expr {$low + 20}] [expr {$centre + 130}] [expr {$high - 20}]
            stack::fill via1 [expr {$centre - 100}] [expr {$low + 70}] [expr {$centre + 100}] [expr {$high - 70}]
            set x0 [expr {max(0, $centre - $stripe / 2)}]
            set x1 [expr {min($right, $centre + $stripe / 2)}]
            stack::post $x0 [expr {$low + 40}] $x1 [expr {$high - 40}] 2 5
        }
    }

    # CHANNELS
    set bus_left $first
    set bus_right [expr {$right - $first}]
    for {set index 0} {$index <= $rows} {incr index} {
        set base [lindex $channels $index]
        set buses {}
        if {$index > 0} {
            lappend buses $upper_bus
        }
        if {$index < $rows} {
            lappend buses $lower_bus
        }
        foreach bus $buses {
            lassign $bus bus_low bus_high
            set y0 [expr {$base + $bus_low}]
            set y1 [expr {$base + $bus_high}]
            stack::rect poly $bus_left $y0 $bus_right $y1
            stack::fill pc [expr {$bus_left + 70}] [expr {$y0 + 70}] [expr {$bus_right - 70}] [expr {$y1 - 70}]
            stack::rect m1 $bus_left [expr {$y0 + 20}] $bus_right [expr {$y1 - 20}]
            stack::fill via1 [expr {$bus_left + 50}] [expr {$y0 + 50}] [expr {$bus_right - 50}] [expr {$y1 - 50}]
        }

        # Tap
        lassign $tap tap_low tap_high
        set y0 [expr {$base + $tap_low}]
        set y1 [expr {$base + $tap_high}]
        stack::rect psd 30 $y0 [expr {$right - 30}] $y1
        stack::fill psc 100 [expr {$y0 + 70}] [expr {$right - 100}] [expr {$y1 - 70}]
        stack::rect m1 -900 [expr {$y0 + 20}] [expr {$right - 30}] [expr {$y1 - 20}]

        # Gate riser
        set y0 [expr {$index == 0 ? 0 : $base + [lindex $riser 0]}]
        set y1 [expr {$index == $rows ? $top : $base + [lindex $riser 1]}]
        stack::post 0 $y0 $right $y1 2 4
    }

    # TAP STRAP
    # Every tap joins a Metal1 strap in the left margin, which keeps 300 nm from the strips of a
    # tile placed 1.2 um to its left. The tiler ties it to its ring, since taps that meet only
    # through the substrate are open nets in metal.
    stack::rect m1 -900 -600 -400 [expr {$top + 600}]

    # METAL5 SHEET AND GATE ISLANDS
    # The holes are cut before the islands are painted, so that no Via4 of the gate lands on
    # the sheet.
    stack::rect m5 -600 -600 [expr {$right + 600}] [expr {$top + 600}]
    lassign $island island_low island_high
    lassign $hole hole_low hole_high
    set margin [expr {$island_low - $hole_low}]
    foreach base $channels {
        foreach x $islands {
            box [stack::um [expr {$x - $margin}]] [stack::um [expr {$base + $hole_low}]] \
                [stack::um [expr {$x + $island_length + $margin}]] [stack::um [expr {$base + $hole_high}]]
            erase m5
        }
    }
    foreach base $channels {
        foreach x $islands {
            set x1 [expr {$x + $island_length}]
            set y0 [expr {$base + $island_low}]
            set y1 [expr {$base + $island_high}]
            stack::rect m5 $x $y0 $x1 $y1
            stack::fill via4 [expr {$x + 50}] [expr {$y0 + 50}] [expr {$x1 - 50}] [expr {$y1 - 50}]
            stack::fill via5 $x $y0 $x1 $y1
        }
    }
    stack::rect m6 -600 -600 [expr {$right + 600}] [expr {$top + 600}]
    if {[llength $slit]} {
        lassign $slit x0 y0 x1 y1
        foreach low $diffusion {
            box [stack::um $x0] [stack::um [expr {$low + $y0}]] [stack::um $x1] [stack::um [expr {$low + $y1}]]
            erase m6
        }
    }

    stack::write_cell $name
    return [dict create \
        BOT [list m5 -600 -600 [expr {$right + 600}] [expr {$top + 600}]] \
        TOP [list m6 -600 -600 [expr {$right + 600}] [expr {$top + 600}]] \
        TAP [list m1 -900 -600 -400 [expr {$top + 600}]] \
        size $size]
}
