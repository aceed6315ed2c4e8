source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval stack {
    variable root [pwd]
    variable keys {contacts via1 via2 via3 via4 topvia1 topvia2
        metal1_um metal2_um metal3_um metal4_um metal5_um topmetal1_um topmetal2_um}
}

# PARAMETERS
proc stack::read_params {path} {
    variable keys
    set params [::dictfile::read $path]
    foreach key {l_um nf m1_wf_um m2_wf_um m1_w_um m2_w_um} {
        if {![dict exists $params $key]} {
            error "$path has no $key"
        }
        if {![string is double -strict [dict get $params $key]]} {
            error "$path: $key is not a number"
        }
    }
    foreach strap {drain drain_strip source source_strip} {
        if {![dict exists $params straps $strap]} {
            error "$path has no straps entry for $strap"
        }
        foreach key $keys {
            if {![dict exists $params straps $strap $key]} {
                error "$path: strap $strap has no $key"
            }
            if {![string is double -strict [dict get $params straps $strap $key]]} {
                error "$path: strap $strap $key is not a number"
            }
        }
    }
    set nf [dict get $params nf]
    if {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "$path: nf must be an even count, not $nf"
    }
    foreach device {m1 m2} {
        set total [expr {$nf * [dict get $params ${device}_wf_um]}]
        if {abs($total - [dict get $params ${device}_w_um]) > 1e-6 * $total} {
            error "$path: ${device}_w_um is not nf times ${device}_wf_um"
        }
    }
    return $params
}

# Rows of TopVia1 in a strap: enough for the strap width and the via count.
proc stack::strap_rows {width_nm via_total strips} {
    set rows 1
    while {640 + $rows * 840 - 220 + 1900 < $width_nm || $rows * $strips < $via_total} {
        incr rows
    }
    return $rows
}

# MAIN
proc stack::main {} {
    variable root
    variable here
    variable keys
    global env

    # Tests tile their own cases through these
    set params_file build/sizing/pa_core.params.tcl
    set cell pa_stack
    set layout_dir build/layout
    set lef_dir build/lef
    foreach {variable name} {STACK_PARAMS params_file STACK_CELL cell
            STACK_LAYOUT layout_dir STACK_LEF lef_dir} {
        if {[info exists env($variable)] && $env($variable) ne ""} {
            set $name $env($variable)
        }
    }

    # A failed run must leave no outputs of an earlier one behind
    set mag_dir [file join $root $layout_dir]
    set lef_file [file join $root $lef_dir $cell.lef]
    set names [dict create core ${cell}_core source ${cell}_source drain ${cell}_drain \
        ring ${cell}_ring]
    foreach name [concat $cell [dict values $names]] {
        file delete [file join $mag_dir $name.mag]
    }
    file delete [file join $mag_dir $cell.terminals.tcl]
    file delete [file join $mag_dir $cell.gds] $lef_file

    set params [read_params [file join $root $params_file]]
    foreach leaf {stack_core contact_strip guard_ring} {
        uplevel #0 [list source [file join $here leaf $leaf.tcl]]
    }

    # DEVICE GEOMETRY
    set drawn [geometry::stack $params]
    foreach key {nf l w1 w2 wmax strips_drain strips_source c metal1 metal2 metal3 metal4 metal5
            island_half half pitch junction step} {
        set $key [dict get $drawn $key]
    }

    # VERTICAL PLAN
    # The row sits on y = 0, the drain straps above it, the VSS strap and
    # the Metal5 band for the unit's bypass plates below it.
    set gate_bus 2000
    set tap_via [snap [expr {max($wmax + 170, $w2 + 410)}]]

    set need_tm1 [need_nm $params topmetal1_um source source_strip]
    set rows [strap_rows $need_tm1 [need $params source topvia1] $strips_source]
    set source_top [expr {min(0, $wmax - 1640)}]
    set source_zone [list [expr {$source_top - 320 - ($rows * 840 - 220)}] [expr {$source_top - 320}]]
    set source_via2 [expr {[lindex $source_zone 0] - 320 - 1900}]
    set source_bottom $source_via2
    set source_tm2 [expr {max(2000, [need_nm $params topmetal2_um source source_strip])}]
    set vss_tm2 [list [expr {$source_via2 + 1950 - $source_tm2}] [expr {$source_via2 + 1950}]]

    # TopMetal2 straps grow away from the row off their TopVia2 rows. The
    # drain strap rises off the row where its TopMetal2 would come within
    # TM2.b (TM2.bR past 5 um of width) of the VSS strap's.
    set need_tm1 [need_nm $params topmetal1_um drain drain_strip]
    set rows [strap_rows $need_tm1 [need $params drain topvia1] $strips_drain]
    set drain_tm2 [expr {max(2000, [need_nm $params topmetal2_um drain drain_strip])}]
    set tm2_space [expr {max($drain_tm2, $source_tm2) > 5000 ? 5000 : 2000}]
    set drain_bottom [snap [expr {max($wmax, [lindex $vss_tm2 1] + 50 + $tm2_space
        - 640 - ($rows * 840 - 220))}]]
    set drain_zone [list [expr {$drain_bottom + 320}] [expr {$drain_bottom + 320 + $rows * 840 - 220}]]
    set drain_via2 [expr {[lindex $drain_zone 1] + 320}]
    set drain_top [expr {$drain_via2 + 1900}]
    set drain_tm2_box [list [expr {$drain_via2 - 50}] [expr {$drain_via2 - 50 + $drain_tm2}]]

    foreach width [list $drain_tm2 $source_tm2 [expr {$drain_top - $drain_bottom}] \
            [expr {$source_top - $source_bottom}]] {
        if {$width >= 30000} {
            error "a strap of [expr {$width / 1000.0}] um reaches the 30 um slit width (Slt.c)"
        }
    }

    set band_top [expr {$source_bottom - 1640}]
    set band_low [expr {$band_top - 300}]

    # The lower edge of the row is its farthest N+ from the ring, which sits
    # 1 um past the highest strap; LU.b allows 20 um, less 0.5 um of margin.
    set inner_top [expr {max($drain_top, [lindex $drain_tm2_box 1], $tap_via + $gate_bus) + 1000}]
    if {$inner_top > 19500} {
        error "the guard ring would lie [expr {$inner_top / 1000.0}] um from the row's lower edge,\
            past LU.b's 20 um less 0.5 um of margin"
    }

    # HORIZONTAL PLAN
    # Side P has its source strips at k * pitch; side N follows after a gap
    # that keeps the drain straps apart (TM2.b) and the ends clear.
    set half_c [expr {$c / 2}]
    set periods [expr {$nf / 2}]
    set side_span [expr {$periods * $pitch}]
    set gap [snap [expr {max(3260 - 2 * $half, $c + 210, $c + 2 * $l + 180, $metal1 + 220,
        2 * $island_half + 220, max($metal2, $metal3, $metal4, $metal5) + 240, 600 + 240)}]]
    set origins [list 0 [expr {$side_span + $gap}]]
    set last_source [expr {[lindex $origins 1] + $side_span}]
    set row_left [expr {-$half_c - $l}]
    set row_right [expr {$last_source + $half_c + $l}]

    set band_left [expr {-$metal5 / 2}]
    set band_right [expr {$last_source + $metal5 / 2}]
    set band [list $band_left [expr {$band_top - 600}] $band_right $band_top]

    set ring 600
    set inner_left [expr {min($row_left, $band_left, -630) - 1000}]
    set inner_right [expr {max($row_right, $band_right, $last_source + 630) + 1000}]
    set inner_bottom [expr {min([lindex $band 1], [lindex $vss_tm2 0]) - 1000}]
    set outer_left [expr {$inner_left - $ring}]
    set outer_right [expr {$inner_right + $ring}]

    # LEAF CELLS
    file mkdir $mag_dir [file dirname $lef_file]
    cd $mag_dir
    set geo [dict create c $c l $l junction $junction step $step half $half w1 $w1 w2 $w2 \
        metal1 $metal1 metal2 $metal2 metal3 $metal3 metal4 $metal4 metal5 $metal5 \
        tap_via $tap_via drain_high [lindex $drain_zone 1] drain_zone $drain_zone \
        source_low [lindex $source_zone 0] source_zone $source_zone band_low $band_low]
    leaf::stack_core [dict get $names core] $geo
    set placed_source [leaf::contact_strip [dict get $names source] $geo source]
    set placed_drain [leaf::contact_strip [dict get $names drain] $geo drain]
    set ring_contacts [leaf::guard_ring [dict get $names ring] \
        [expr {$inner_right - $inner_left}] [expr {$inner_top - $inner_bottom}] $ring]

    # DEVICES
    load $cell
    foreach origin $origins {
        for {set k 0} {$k < $periods} {incr k} {
            set x [expr {$origin + $k * $pitch}]
            place [dict get $names core] $x 0
            place [dict get $names source] $x 0
            place [dict get $names drain] [expr {$x + $half}] 0
        }
        place [dict get $names source] [expr {$origin + $side_span}] 0
    }
    place [dict get $names ring] $inner_left $inner_bottom

    # STRAPS
    # Drain straps, one a side
    set placed_tv2 [dict create]
    set straps [dict create]
    foreach origin $origins side {DP DN} {
        set x0 [expr {$origin + $half - 630}]
        set x1 [expr {$origin + $side_span - $half + 630}]
        rect m6 $x0 $drain_bottom $x1 $drain_top
        rect m7 $x0 [lindex $drain_tm2_box 0] $x1 [lindex $drain_tm2_box 1]
        dict set straps $side [list $x0 [lindex $drain_tm2_box 0] $x1 [lindex $drain_tm2_box 1]]
        dict set placed_tv2 $side [lindex [fill via6 $x0 $drain_via2 $x1 $drain_top] 0]
    }

    # VSS strap across both sides; its TopMetal2 rises over the row to
    # TM2.bR's 5 um under the drain straps' own
    set x0 -630
    set x1 [expr {$last_source + 630}]
    set vss_tm2 [list [lindex $vss_tm2 0] [expr {[lindex $drain_tm2_box 0] - 5000}]]
    if {[lindex $vss_tm2 1] - [lindex $vss_tm2 0] >= 30000} {
        error "the VSS TopMetal2 strap reaches the 30 um slit width (Slt.c)"
    }
    rect m6 $x0 $source_bottom $x1 $source_top
    rect m7 $x0 [lindex $vss_tm2 0] $x1 [lindex $vss_tm2 1]
    dict set straps VSS [list $x0 [lindex $vss_tm2 0] $x1 [lindex $vss_tm2 1]]
    dict set placed_tv2 VSS [lindex [fill via6 $x0 $source_via2 $x1 [expr {$source_via2 + 1900}]] 0]

    # Metal5 band under the source strips, for the unit's bypass plates
    rect m5 {*}$band

    # Ring tied to the outermost source strips in Metal1
    set jumper [expr {70 + min(1000, $w1 - 140)}]
    rect m1 $outer_left 70 [expr {-$metal1 / 2 + 10}] $jumper
    rect m1 [expr {$last_source + $metal1 / 2 - 10}] 70 $outer_right $jumper

    # GATE BUSES
    # INP and INN: Metal2 from the taps down to the ring, over a Metal1 bus
    # that takes in every tap's island, each fed from the side's outer end.
    # The Metal1 keeps 700 nm inside the ring (M1.f) and clear of the other side.
    set inp_top -410
    set inp_bottom [expr {$inp_top - 6000}]
    set gate_low [expr {$inner_bottom + 700}]
    set bus_x [list [list $outer_left [expr {$side_span + 300}]] \
        [list [expr {[lindex $origins 1] - 300}] $outer_right]]
    set m1_x [list [list [expr {$inner_left + 700}] [expr {$side_span + 300}]] \
        [list [expr {[lindex $origins 1] - 300}] [expr {$inner_right - 700}]]]
    set gate_cuts 0
    foreach span $bus_x m1_span $m1_x {
        lassign $span x0 x1
        rect m2 $x0 $gate_low $x1 $inp_top
        lassign $m1_span m0 m1
        rect m1 $m0 $gate_low $m1 -250
        incr gate_cuts [lindex [fill via1 [expr {$m0 + 100}] [expr {$gate_low + 100}] \
            [expr {$m1 - 100}] [expr {$gate_low + 1330}]] 0]
    }
    rect m2 $outer_left $tap_via $outer_right [expr {$tap_via + $gate_bus}]

    # PORTS
    set edge [expr {$outer_left + 2000}]
    pin INP 1 metal2 $outer_left $inp_bottom $edge $inp_top
    pin INN 2 metal2 [expr {$outer_right - 2000}] $inp_bottom $outer_right $inp_top
    pin DP 3 metal7 {*}[dict get $straps DP]
    pin DN 4 metal7 {*}[dict get $straps DN]
    pin CG 5 metal2 $outer_left $tap_via $edge [expr {$tap_via + $gate_bus}]
    pin VSS 6 metal7 {*}[dict get $straps VSS]

    # GATE PATH OF EACH SIDE, for the tool's resistance (um): from the feed end
    # to the first tap, spread evenly over the side's taps, each tap through
    # its poly contacts into the Metal1 bus
    set m2_w [expr {($inp_top - $gate_low) / 1000.0}]
    set m1_w [expr {(-250 - $gate_low) / 1000.0}]
    set taps [dict create count [expr {$periods + 1}] pc [dict get $placed_source gate_pc]]
    set gate_parts [dict create \
        INP [list [list bus_end line [expr {(0 - $outer_left) / 1000.0}] [list m2 $m2_w]] \
            [list bus spread [expr {$side_span / 1000.0}] [list m1 $m1_w m2 $m2_w]] \
            [list taps taps [dict get $taps count] [list pc [dict get $taps pc]]]] \
        INN [list [list bus_end line [expr {($outer_right - $last_source) / 1000.0}] [list m2 $m2_w]] \
            [list bus spread [expr {$side_span / 1000.0}] [list m1 $m1_w m2 $m2_w]] \
            [list taps taps [dict get $taps count] [list pc [dict get $taps pc]]]]]

    # TERMINALS FOR THE UNIT'S TILING
    set terminals [dict create \
        INP [list m2 $outer_left $inp_bottom [expr {$side_span + 300}] $inp_top] \
        INN [list m2 [expr {[lindex $origins 1] - 300}] $inp_bottom $outer_right $inp_top] \
        CG [list m2 $outer_left $tap_via $outer_right [expr {$tap_via + $gate_bus}]] \
        VSS [list m7 {*}[dict get $straps VSS]] \
        band [list m5 {*}$band] \
        ring [list $outer_left [expr {$inner_bottom - $ring}] $outer_right [expr {$inner_top + $ring}]]]
    # First and last junction of each side, for the probe labels of the core
    set labels [dict create]
    set low_w [expr {min($w1, $w2)}]
    foreach origin $origins prefix {jp jn} {
        set first [expr {$origin + $half_c + $l + $junction / 2}]
        set last [expr {$origin + ($periods - 1) * $pitch + $half + $half_c + $l + $junction / 2}]
        dict set labels ${prefix}_1 [list ndiff $first [expr {$low_w / 2}]]
        dict set labels ${prefix}_$nf [list ndiff $last [expr {$low_w / 2}]]
    }
    dict set terminals junctions $labels
    dict set terminals gate $gate_parts
    foreach side {DP DN} {
        lassign [dict get $straps $side] x0 - x1 -
        dict set terminals $side [list m7 {*}[dict get $straps $side]]
        dict set terminals ${side}_tm1 [list m6 $x0 $drain_bottom $x1 $drain_top]
    }

    # COUNTS AGAINST THE STRAP TABLE
    # A strip's TopVia2 and TopMetal widths are those of the strap it feeds.
    set drain_tm1 [expr {($drain_top - $drain_bottom) / 1000.0}]
    set source_tm1 [expr {($source_top - $source_bottom) / 1000.0}]
    set drain_tv2 [expr {min([dict get $placed_tv2 DP], [dict get $placed_tv2 DN])}]
    set drawn [dict create]
    foreach {strap strips per_strip tv2 tm1 tm2} [list \
            drain_strip 1 $placed_drain $drain_tv2 $drain_tm1 $drain_tm2 \
            drain $strips_drain $placed_drain $drain_tv2 $drain_tm1 $drain_tm2 \
            source_strip 1 $placed_source [dict get $placed_tv2 VSS] $source_tm1 $source_tm2 \
            source $strips_source $placed_source [dict get $placed_tv2 VSS] $source_tm1 $source_tm2] {
        dict for {key value} $per_strip {
            if {[string match *_um $key]} {
                dict set drawn $strap $key [format %.3f [expr {$strips * $value}]]
            } else {
                dict set drawn $strap $key [expr {$strips * $value}]
            }
        }
        dict set drawn $strap topvia2 $tv2
        dict set drawn $strap topmetal1_um [format %.3f $tm1]
        dict set drawn $strap topmetal2_um [format %.3f [expr {$tm2 / 1000.0}]]
    }
    set short {}
    puts [format "%-13s %-13s %10s %10s" strap key drawn needed]
    foreach strap {drain_strip drain source_strip source} {
        foreach key $keys {
            set value [dict get $drawn $strap $key]
            set needed [need $params $strap $key]
            puts [format "%-13s %-13s %10s %10s" $strap $key $value $needed]
            if {$value < $needed - 1e-9} {
                lappend short "$strap $key: drew $value, needs $needed"
            }
        }
    }
    if {[llength $short] > 0} {
        error "the drawing falls short of the strap table:\n[join $short \n]"
    }
    puts "guard ring: $ring_contacts contacts"

    # OUTPUT
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "cell %s: %.3f x %.3f um" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    write_cell $cell
    gds write $cell
    set channel [open $cell.terminals.tcl w]
    puts $channel "# Generated by layout/pa_stack.tcl: terminal boxes of $cell in nm"
    dict for {key value} $terminals {
        puts $channel [list $key $value]
    }
    close $channel
    lef write $lef_file
    cd $root
}

if {[catch stack::main message]} {
    puts stderr "pa_stack: $message"
    exit 1
}
exit 0
