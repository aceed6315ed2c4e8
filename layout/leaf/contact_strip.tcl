namespace eval leaf {}

# Contacted strip centred on x = 0, with its stack to Metal5, its TopVia1 and
# the bridge over the two gates beside it. A source strip has m1's width,
# taps the G1 pair below the row and runs down to the VSS strap. A drain
# strip has m2's width, taps the G2 pair above the row and runs up to its
# drain strap. Returns the cuts and strip widths drawn.
proc leaf::contact_strip {name geo side} {
    dict with geo {}
    load $name
    set half_c [expr {$c / 2}]
    set top [expr {max($w1, $w2) - 70}]
    if {$side eq "source"} {
        set height $w1
        set low34 $source_low
        set low5 $band_low
        set high345 $top
        set zone $source_zone
    } else {
        set height $w2
        set low34 70
        set low5 70
        set high345 $drain_high
        set zone $drain_zone
    }

    # METALS
    stack::rect ndiff -$half_c 0 $half_c $height
    stack::strip m1 $metal1 70 [expr {$height - 70}]
    stack::strip m2 $metal2 70 $top
    stack::strip m3 $metal3 $low34 $high345
    stack::strip m4 $metal4 $low34 $high345
    stack::strip m5 $metal5 $low5 $high345

    # CUTS
    set placed [dict create]
    set edge [expr {$half_c - 110}]
    dict set placed contacts [lindex [stack::fill ndc -$edge 70 $edge [expr {$height - 70}]] 0]
    dict set placed via1 [stack::fill_between via1 $metal1 $metal2 70 [expr {$height - 70}]]
    dict set placed via2 [stack::fill_between via2 $metal2 $metal3 70 $top]
    dict set placed via3 [stack::fill_between via3 $metal3 $metal4 $low34 $high345]
    dict set placed via4 [stack::fill_between via4 $metal4 $metal5 $low34 $high345]
    set half5 [expr {$metal5 / 2}]
    lassign $zone zone_low zone_high
    dict set placed topvia1 [lindex [stack::fill via5 -$half5 $zone_low $half5 $zone_high] 0]
    foreach level {1 2 3 4 5} {
        dict set placed metal${level}_um [expr {[set metal$level] / 1000.0}]
    }

    # GATE BRIDGE AND TAP
    set bridge_half [expr {$half_c + $l}]
    if {$side eq "source"} {
        set bridge [list -820 -180]
        set taps [list -750 -250]
        set via [list -610 -410]
    } else {
        set bridge [list [expr {$w2 + 180}] [expr {$w2 + 480}]]
        set taps [list [expr {$w2 + 250}] [expr {$w2 + 410}]]
        set via [list $tap_via [expr {$tap_via + 200}]]
    }
    stack::rect poly -$bridge_half [lindex $bridge 0] $bridge_half [lindex $bridge 1]
    set edge [expr {$bridge_half - 70}]
    lassign [stack::fill pc -$edge {*}[lindex $taps 0] $edge [lindex $taps 1]] count x0 - x1 -
    if {$count == 0} {
        error "no poly contact fits on the $side gate bridge"
    }
    dict set placed gate_pc $count
    set island_low [expr {min([lindex $taps 0], [lindex $via 0] - 5)}]
    set island_high [expr {max([lindex $taps 1], [lindex $via 1] + 5)}]
    stack::rect m1 [expr {$x0 - 50}] $island_low [expr {$x1 + 50}] $island_high
    stack::rect via1 -100 [lindex $via 0] 100 [lindex $via 1]

    stack::write_cell $name
    return $placed
}
