namespace eval leaf {}

# One row of thin-oxide fingers, strips alternating source and drain with a
# source at both ends. The row's diffusion starts 700 nm above the origin,
# over the VSS bus; the gate bus runs above the row and the Metal5 drain
# sheet covers the whole cell.
proc leaf::switch {name fingers width length} {
    if {$fingers < 2 || $fingers % 2} {
        error "switch: fingers must be an even count, not $fingers"
    }
    if {$width < 300} {
        error "switch: a finger of $width nm holds no contact"
    }
    if {$width % 5 || $length % 5} {
        error "switch: $width x $length nm is off the 5 nm grid"
    }
    load $name

    # VERTICAL PLAN
    set bus 500
    set low 700
    set high [expr {$low + $width}]
    set metal_low [expr {$low + 20}]
    set metal_high [expr {$high - 20}]
    set poly_bus [list [expr {$high + 180}] [expr {$high + 480}]]
    set gate_bus [list [expr {$high + 200}] [expr {$high + 460}]]
    set top [lindex $poly_bus 1]

    # HORIZONTAL PLAN
    # Keep the strips at 380 nm and 340 nm at the ends: corenet::junctions
    # writes ad, as, pd and ps from these widths.
    set strip 380
    set end_strip 340
    # Gate k starts at first + k * pitch; strip k's contact column is
    # centred 190 nm past gate k - 1, or 150 nm in from the left end.
    set pitch [expr {$length + $strip}]
    set first $end_strip
    set right [expr {2 * $end_strip + $fingers * $length + ($fingers - 1) * $strip}]
    set centres [list 150]
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend centres [expr {$first + ($k - 1) * $pitch + $length + 190}]
    }

    # DIFFUSION AND GATES
    stack::rect ndiff 0 $low $right $high
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$first + $k * $pitch}]
        stack::rect nfet $x $low [expr {$x + $length}] $high
        stack::rect poly $x [expr {$low - 180}] [expr {$x + $length}] $low
        stack::rect poly $x $high [expr {$x + $length}] [lindex $poly_bus 0]
    }

    # GATE BUS
    set bus_left $first
    set bus_right [expr {$right - $end_strip}]
    stack::rect poly $bus_left [lindex $poly_bus 0] $bus_right [lindex $poly_bus 1]
    stack::fill pc [expr {$bus_left + 70}] [expr {[lindex $poly_bus 0] + 70}] \
        [expr {$bus_right - 70}] [expr {[lindex $poly_bus 1] - 70}]
    stack::rect m1 $bus_left [lindex $gate_bus 0] $bus_right [lindex $gate_bus 1]
    stack::rect m2 $bus_left [lindex $gate_bus 0] $bus_right [lindex $gate_bus 1]
    stack::fill via1 [expr {$bus_left + 50}] [expr {[lindex $gate_bus 0] + 30}] \
        [expr {$bus_right - 50}] [expr {[lindex $gate_bus 1] - 30}]

    # VSS BUS
    stack::rect m1 0 0 $right $bus
    stack::rect m2 0 0 $right $bus
    stack::fill via1 50 50 [expr {$right - 50}] [expr {$bus - 50}]

    # STRIPS
    # Source strips run down into the VSS bus; drain strips stack to the sheet.
    for {set k 0} {$k <= $fingers} {incr k} {
        set centre [lindex $centres $k]
        stack::fill ndc [expr {$centre - 80}] [expr {$low + 70}] [expr {$centre + 80}] [expr {$high - 70}]
        if {$k % 2 == 0} {
            stack::rect m1 [expr {$centre - 130}] 0 [expr {$centre + 130}] $metal_high
            continue
        }
        stack::rect m1 [expr {$centre - 130}] $metal_low [expr {$centre + 130}] $metal_high
        foreach metal {m2 m3 m4} {
            stack::rect $metal [expr {$centre - 200}] $metal_low [expr {$centre + 200}] $metal_high
        }
        foreach via {via1 via2 via3 via4} {
            stack::fill $via [expr {$centre - 100}] [expr {$low + 70}] [expr {$centre + 100}] [expr {$high - 70}]
        }
    }
    stack::rect m5 0 0 $right $top

    stack::write_cell $name
    return [dict create \
        D [list m5 0 0 $right $top] \
        S [list m2 0 0 $right $bus] \
        G [list m2 $bus_left [lindex $gate_bus 0] $bus_right [lindex $gate_bus 1]] \
        size [list $right $top]]
}
