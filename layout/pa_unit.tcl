source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval unit {
    variable root [pwd]
}

# PARAMETERS
proc unit::read_params {path} {
    set params [::dictfile::read $path]
    foreach key {bypass_mim_count bypass_mim_side_um cx_count cx_side_um csh_count csh_side_um ct_count
            ct_side_um cg_tiles cg_rows cg_fingers
            cg_wf_um cg_gate_l_um
            sw_nf sw_wf_um sw_l_um l_um inv_wn_um inv_wp_um feed_w_um xdiv_top_l_um
            xdiv_bottom_l_um xfeed_l_um} {
        ::dictfile::number $path $params $key
    }
    foreach key {ct_count csh_count} {
        if {[dict get $params $key] != 1} {
            error "$path: $key is [dict get $params $key]; the unit draws one such MIM a side"
        }
    }
    foreach key {bypass_mim_count cx_count cg_tiles cg_rows cg_fingers sw_nf} {
        set value [dict get $params $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: $key must be a positive count, not $value"
        }
    }
    return $params
}

# Box of a terminal dict entry {layer x0 y0 x1 y1}
proc unit::area {entry} {
    return [lrange $entry 1 4]
}

proc unit::mirror {axis x0 y0 x1 y1} {
    return [list [expr {$axis - $x1}] $y0 [expr {$axis - $x0}] $y1]
}

# MAIN
proc unit::main {} {
    variable root
    global env

    set params_file build/sizing/pa_core.params.tcl
    set cell pa_unit
    set layout_dir build/layout
    set lef_dir build/lef
    foreach {variable name} {UNIT_PARAMS params_file UNIT_CELL cell
            UNIT_LAYOUT layout_dir UNIT_LEF lef_dir} {
        if {[info exists env($variable)] && $env($variable) ne ""} {
            set $name $env($variable)
        }
    }
    set mag_dir [file join $root $layout_dir]
    set lef_file [file join $root $lef_dir $cell.lef]
    set leaves {cb cx csh ct cg ring switch switch_ring inverter driver_ring rxt rxb rxf}
    foreach name [concat $cell [lmap leaf $leaves {string cat ${cell}_$leaf}]] {
        file delete [file join $mag_dir $name.mag]
    }
    file delete [file join $mag_dir $cell.gds] [file join $mag_dir $cell.terminals.tcl] $lef_file

    set params [read_params [file join $root $params_file]]
    set stack [::dictfile::read [file join $mag_dir pa_stack.terminals.tcl]]
    foreach leaf {mim_unit moscap guard_ring switch inverter rppd} {
        uplevel #0 [list source [file join $stack::here leaf $leaf.tcl]]
    }
    file mkdir $mag_dir [file dirname $lef_file]
    cd $mag_dir

    # SIZES
    set cx [stack::nm [dict get $params cx_side_um] cx_side_um]
    set csh [stack::nm [dict get $params csh_side_um] csh_side_um]
    set ct [stack::nm [dict get $params ct_side_um] ct_side_um]
    set cg_tile [list [dict get $params cg_fingers] [dict get $params cg_rows] \
        [stack::nm [dict get $params cg_wf_um] cg_wf_um] [stack::nm [dict get $params cg_gate_l_um] cg_gate_l_um]]
    lassign [dict get [geometry::moscap {*}$cg_tile] size] cg_w cg_h
    set slot [stack::snap [expr {max($cx, $csh)}]]
    set gap 6000
    set bridge_gap 8000

    lassign [dict get $stack ring] stack_left stack_bottom stack_right stack_top
    set axis [expr {$stack_left + $stack_right}]

    # BYPASS PLAN
    # Plates in the fewest rows that fit under the stack, filled evenly. Each
    # plate keeps its own Metal5 and TopMetal1, joined to its neighbours by
    # bridges as wide as the plate, so no sheet grows past 35 um across.
    set cb [stack::nm [dict get $params bypass_mim_side_um] bypass_mim_side_um]
    set cb_count [dict get $params bypass_mim_count]
    set cb_plate [expr {$cb + 1200}]
    set cb_gap 3000
    set cb_pitch [expr {$cb_plate + $cb_gap}]
    set fit [expr {max(1, ($stack_right - $stack_left + $cb_gap) / $cb_pitch)}]
    set cb_rows [expr {($cb_count + $fit - 1) / $fit}]
    set cb_columns [expr {($cb_count + $cb_rows - 1) / $cb_rows}]
    set cb_width [expr {$cb_columns * $cb_pitch - $cb_gap}]
    set cb_left [expr {(($stack_left + $stack_right - $cb_width) / 20) * 10}]
    set cb_top [expr {$stack_bottom - 2000}]
    set cb_bottom [expr {$cb_top - $cb_rows * $cb_pitch + $cb_gap}]
    set cb_boxes {}
    for {set k 0} {$k < $cb_count} {incr k} {
        set x [expr {$cb_left + ($k % $cb_columns) * $cb_pitch}]
        set y [expr {$cb_top - $cb_plate - ($k / $cb_columns) * $cb_pitch}]
        lappend cb_boxes [list $x $y [expr {$x + $cb_plate}] [expr {$y + $cb_plate}]]
    }

    # SWITCH BLOCK PLAN
    # Both switches stand back to back about the unit's axis, rows end to end,
    # with a p+ tap strip between their VSS buses, so the off unit's primary
    # current closes through a few um of wiring.
    set fingers [dict get $params sw_nf]
    set sw_rows [geometry::switch_rows $fingers]
    set row_fingers [expr {$fingers / $sw_rows}]
    set sw_w [stack::nm [dict get $params sw_wf_um] sw_wf_um]
    set sw_l [stack::nm [dict get $params sw_l_um] sw_l_um]
    set middle [expr {$axis / 2}]
    set tap_half 3000
    set row0 [expr {$stack_top + 4000}]

    # GRID PLAN
    # Row 0 holds Ct (outer column) and Csh (inner column); Cx fills the rows
    # above. Csh's top plate reaches the Cx bottom plates over the wider gap
    # above it, through TopVia1 outside both MIMs.
    set switch [leaf::switch ${cell}_switch $row_fingers $sw_w $sw_l]
    lassign [dict get $switch size] sw_length sw_height
    set sw_bottom $row0
    set sw_top [expr {$sw_bottom + $sw_rows * $sw_length + ($sw_rows - 1) * 1000}]
    set p_right [expr {$middle - $tap_half}]
    set n_left [expr {$middle + $tap_half}]
    set block [list [expr {$p_right - $sw_height - 1000}] [expr {$sw_bottom - 1000}] \
        [expr {$n_left + $sw_height + 1000}] [expr {$sw_top + 1000}]]
    set block_left [expr {[lindex $block 0] - 600}]
    set inner [expr {$block_left - 2000 - 600 - $slot}]
    set outer [expr {$inner - $gap - $slot}]
    set row1 [expr {$row0 + $slot + $bridge_gap}]
    set cx_count [dict get $params cx_count]
    set rows [expr {($cx_count + 1) / 2}]
    set grid_top [expr {$row1 + $rows * $slot + ($rows - 1) * $gap}]

    # CG COLUMN PLAN
    # The column hangs below the INP crossing, whose Metal2 to Metal4 must
    # clear the tiles' own, and TopMetal1 climbs over it to the CG bus.
    set cg_count [dict get $params cg_tiles]
    set cg_right [expr {$stack_left - 4000}]
    set cg_left [expr {$cg_right - $cg_w}]
    lassign [unit::area [dict get $stack INP]] - inp_low - inp_high
    set cg_top [expr {$inp_low - 3000}]
    set cg_bottom [expr {$cg_top - $cg_count * ($cg_h + 1200) + 1200}]
    set tie [list [expr {max($stack_bottom + 1000, $cg_bottom - 600)}] [expr {min(-8000, $cg_top)}]]
    if {[lindex $tie 1] - [lindex $tie 0] < 4000} {
        error "the CG column from [expr {$cg_bottom / 1000.0}] to [expr {$cg_top / 1000.0}] um\
            leaves under 4 um for its VSS tie"
    }

    # RING PLAN
    set ring 600
    set inner_left [expr {$cg_left - 600 - 1000}]
    set inner_right [expr {$stack_right + 1000}]
    set inner_bottom [expr {min($stack_bottom, $cg_bottom - 600, $cb_bottom) - 1000}]
    set top [expr {max($grid_top + 600, $sw_top + 2500)}]
    set inner_top [expr {$top + 5000}]
    set outer_left [expr {$inner_left - $ring}]
    set outer_right [expr {$inner_right + $ring}]

    # LEAF CELLS
    # Bottom plates reach down for the metal density, which fill under them
    # would give at the cost of their extracted wiring: the bypass's (VSS) to
    # Metal1, the Cx plates' (X) to Metal3. Ct and Csh stay on Metal5, since
    # their VSS posts stand under their edges.
    leaf::mim_unit ${cell}_cb $cb $cb 1
    leaf::mim_unit ${cell}_cx $cx $cx 3
    leaf::mim_unit ${cell}_csh $csh $csh
    leaf::mim_unit ${cell}_ct $ct $ct
    leaf::moscap ${cell}_cg {*}$cg_tile
    leaf::guard_ring ${cell}_ring [expr {$inner_right - $inner_left}] \
        [expr {$inner_top - $inner_bottom}] $ring
    leaf::guard_ring ${cell}_switch_ring [expr {[lindex $block 2] - [lindex $block 0]}] \
        [expr {[lindex $block 3] - [lindex $block 1]}] $ring
    set inverter [leaf::inverter ${cell}_inverter [stack::nm [dict get $params inv_wn_um] inv_wn_um] \
        [stack::nm [dict get $params inv_wp_um] inv_wp_um] [stack::nm [dict get $params l_um] l_um]]
    set driver [list 2600 24600 13400 [expr {24600 + [lindex [dict get $inverter size] 1] + 5000}]]
    leaf::guard_ring ${cell}_driver_ring [expr {[lindex $driver 2] - [lindex $driver 0]}] \
        [expr {[lindex $driver 3] - [lindex $driver 1]}] $ring
    set narrow [stack::nm [dict get $params feed_w_um] feed_w_um]
    foreach {name key} {rxt xdiv_top_l_um rxb xdiv_bottom_l_um rxf xfeed_l_um} {
        set $name [leaf::rppd ${cell}_$name $narrow [expr {round([dict get $params $key] * 1000.0)}]]
    }

    load $cell
    stack::place pa_stack 0 0

    # BYPASS
    # Top plates carry VDD and bottom plates VSS; the first row's bottom
    # plates climb to the stack's Metal5 band.
    foreach box $cb_boxes {
        lassign $box x0 y0
        stack::place ${cell}_cb [expr {$x0 + 600}] [expr {$y0 + 600}]
    }
    for {set k 0} {$k < $cb_count} {incr k} {
        lassign [lindex $cb_boxes $k] x0 y0 x1 y1
        set joins {}
        if {$k % $cb_columns < $cb_columns - 1 && $k + 1 < $cb_count} {
            lappend joins [list $x1 $y0 [expr {$x1 + $cb_gap}] $y1]
        }
        if {$k + $cb_columns < $cb_count} {
            lappend joins [list $x0 [expr {$y0 - $cb_gap}] $x1 $y0]
        }
        foreach join $joins {
            stack::rect m5 {*}$join
            stack::rect m6 {*}$join
        }
    }
    lassign [unit::area [dict get $stack band]] - - - band_top
    foreach box [lrange $cb_boxes 0 [expr {$cb_columns - 1}]] {
        lassign $box x0 - x1 y1
        stack::rect m5 $x0 $y1 $x1 $band_top
    }

    # OFF-STATE GRIDS
    foreach side {P N} {
        set boxes {}
        set ct_x [expr {$outer + 2000}]
        lappend boxes ct [list $ct_x $row0 [expr {$ct_x + $ct}] [expr {$row0 + $ct}]]
        lappend boxes csh [list $inner $row0 [expr {$inner + $csh}] [expr {$row0 + $csh}]]
        for {set k 0} {$k < $cx_count} {incr k} {
            set x [expr {$k % 2 ? $inner : $outer}]
            set y [expr {$row1 + ($k / 2) * ($slot + $gap)}]
            lappend boxes cx [list $x $y [expr {$x + $cx}] [expr {$y + $cx}]]
        }
        # Plates join across the gaps between neighbouring Cx units only, because
        # Metal5 and TopMetal1 off a MIM need slits past 30 um (Slt.c).
        set bridges {}
        for {set k 0} {$k < $cx_count} {incr k} {
            set y [expr {$row1 + ($k / 2) * ($slot + $gap)}]
            if {$k % 2 == 0 && $k + 1 < $cx_count} {
                lappend bridges [list [expr {$outer + $cx}] [expr {$y - 600}] $inner [expr {$y + $cx + 600}]]
            }
            if {$k + 2 < $cx_count} {
                set x [expr {$k % 2 ? $inner : $outer}]
                lappend bridges [list [expr {$x - 600}] [expr {$y + $cx}] [expr {$x + $cx + 600}] \
                    [expr {$y + $slot + $gap}]]
            }
        }
        set drain_low [lindex [dict get $stack D${side}_tm1] 2]
        # Two columns, kept 1.64 um apart (TM1.b) so neither passes Slt.c
        set column_w [expr {min(20000, ($slot + 1200 - 1640) / 20 * 10)}]
        set columns [list \
            [list [expr {$outer - 600}] $drain_low [expr {$outer - 600 + $column_w}] [expr {$row1 - 600}]] \
            [list [expr {$outer + $slot + 600 - $column_w}] $drain_low [expr {$outer + $slot + 600}] [expr {$row1 - 600}]]]
        set strip [list [expr {$inner - 600}] [expr {$row1 - 4000}] \
            [expr {$inner + $slot + 600}] [expr {$row1 - 600}]]
        set csh_top [list [expr {$inner - 600}] [expr {$row0 + $csh}] \
            [expr {$inner + $csh + 600}] [expr {$row1 - 2300}]]
        set vias [list [expr {$inner - 600 + 320}] [expr {$row1 - 3950}] \
            [expr {$inner + $csh + 600 - 320}] [expr {$row1 - 2620}]]
        set posts [list \
            [list $ct_x 19000 [expr {$ct_x + $ct}] 21200] \
            [list $inner 19000 [expr {$inner + $csh}] 21200]]
        set tabs [list \
            [list $ct_x 19000 [expr {$ct_x + $ct}] [expr {$row0 - 600}]] \
            [list $inner 19000 [expr {$inner + $csh}] [expr {$row0 - 600}]]]
        if {$side eq "N"} {
            set mirrored {}
            foreach {kind box} $boxes {
                lappend mirrored $kind [mirror $axis {*}$box]
            }
            set boxes $mirrored
            foreach name {strip csh_top vias} {
                set $name [mirror $axis {*}[set $name]]
            }
            set bridges [lmap box $bridges {mirror $axis {*}$box}]
            set columns [lmap box $columns {mirror $axis {*}$box}]
            set posts [lmap box $posts {mirror $axis {*}$box}]
            set tabs [lmap box $tabs {mirror $axis {*}$box}]
        }
        foreach {kind box} $boxes {
            stack::place ${cell}_$kind {*}[lrange $box 0 1]
        }
        foreach bridge $bridges {
            stack::rect m5 {*}$bridge
            stack::rect m6 {*}$bridge
        }
        foreach column $columns {
            stack::rect m6 {*}$column
        }
        stack::rect m5 {*}$strip
        stack::rect m6 {*}$csh_top
        stack::fill via5 {*}$vias
        foreach post $posts tab $tabs {
            stack::post {*}$post 1 5
            stack::rect m5 {*}$tab
            lassign $post x0 - x1 -
            stack::rect m1 $x0 [expr {$stack_top - 500}] $x1 21200
        }
    }

    # SWITCH BLOCK
    # P rows turn 270 degrees and N rows 90, so both VSS buses face the tap strip
    for {set k 0} {$k < $sw_rows} {incr k} {
        set y [expr {$sw_bottom + $k * ($sw_length + 1000)}]
        box [stack::um $p_right] [stack::um $y] [stack::um $p_right] [stack::um $y]
        getcell ${cell}_switch 270 child 0 0
        set y [expr {$y + $sw_length}]
        box [stack::um $n_left] [stack::um $y] [stack::um $n_left] [stack::um $y]
        getcell ${cell}_switch 90 child 0 0
    }

    # Rows joined end to end: drain sheet, gate bus, VSS bus
    lassign [lrange [dict get $switch G] 2 4] gate_low - gate_high
    lassign [lrange [dict get $switch S] 2 4] vss_low - vss_high
    foreach {sign edge} [list -1 $p_right 1 $n_left] {
        set far [expr {$edge + $sign * $sw_height}]
        set sheet [lsort -integer [list $edge $far]]
        stack::rect m5 {*}[lindex $sheet 0] $sw_bottom {*}[lindex $sheet 1] $sw_top
        set gate [lsort -integer [list [expr {$edge + $sign * $gate_low}] [expr {$edge + $sign * $gate_high}]]]
        stack::rect m2 [lindex $gate 0] $sw_bottom [lindex $gate 1] [expr {$sw_top + 2500}]
        stack::rect m1 [lindex $gate 0] $sw_bottom [lindex $gate 1] $sw_top
        set bus [lsort -integer [list [expr {$edge + $sign * $vss_low}] [expr {$edge + $sign * $vss_high}]]]
        stack::rect m1 [lindex $bus 0] $sw_bottom [lindex $bus 1] $sw_top
        stack::rect m2 [lindex $bus 0] $sw_bottom [lindex $bus 1] $sw_top
    }

    # Tap strip and VSS strap between the two switches
    stack::rect psd [expr {$middle - $tap_half + 800}] $sw_bottom [expr {$middle + $tap_half - 800}] $sw_top
    stack::fill psc [expr {$middle - $tap_half + 870}] [expr {$sw_bottom + 70}] \
        [expr {$middle + $tap_half - 870}] [expr {$sw_top - 70}]
    stack::rect m1 $p_right [lindex $block 1] $n_left [lindex $block 3]
    stack::post $p_right $sw_bottom $n_left $sw_top 1 4

    # Gate buses meet over the block on Metal3
    set gate_p [expr {$p_right - $gate_high - 340}]
    set gate_n [expr {$n_left + $gate_high + 340}]
    set enb_low [expr {$sw_top + 1500}]
    stack::rect m2 $gate_p $sw_bottom [expr {$p_right - $gate_low}] [expr {$sw_top + 2500}]
    stack::rect m2 [expr {$n_left + $gate_low}] $sw_bottom $gate_n [expr {$sw_top + 2500}]
    stack::post $gate_p $enb_low [expr {$p_right - $gate_low}] [expr {$sw_top + 2500}] 2 3
    stack::post [expr {$n_left + $gate_low}] $enb_low $gate_n [expr {$sw_top + 2500}] 2 3
    stack::rect m3 $gate_p $enb_low $gate_n [expr {$sw_top + 2500}]

    # Drain sheets to the inner Cx plates
    # One 12 um tab a plate: a link along the whole column would join plate
    # and sheet into one Metal5 plate past 35 um.
    foreach side {P N} {
        for {set k 1} {$k < $cx_count} {incr k 2} {
            set middle_y [expr {$row1 + ($k / 2) * ($slot + $gap) + $cx / 2}]
            set link [list [expr {$inner + $cx + 600}] [expr {$middle_y - 6000}] \
                [expr {$p_right - $sw_height}] [expr {$middle_y + 6000}]]
            if {$side eq "N"} {
                set link [mirror $axis {*}$link]
            }
            stack::rect m5 {*}$link
        }
    }

    # DRIVER
    # EN comes down from the top edge, ENB rises to the switch gates and CG
    # drops to the decoupling column; the rails join the ring below.
    lassign $driver dx0 dy0 dx1 dy1
    set inv_y [expr {$dy0 + 1000}]
    set inverters [list [expr {$dx0 + 1500}] [expr {$dx0 + 6000}]]
    foreach x $inverters {
        stack::place ${cell}_inverter $x $inv_y
    }
    set term {{name x} {upvar inverter inverter inv_y inv_y
        lassign [lrange [dict get $inverter $name] 1 4] x0 y0 x1 y1
        list [expr {$x + $x0}] [expr {$inv_y + $y0}] [expr {$x + $x1}] [expr {$inv_y + $y1}]}}
    lassign [apply $term VSS [lindex $inverters 0]] - vss0 - vss1
    stack::rect m1 $dx0 $vss0 $dx1 $vss1
    stack::rect m1 [expr {$dx0 - $ring}] [expr {$stack_top - 500}] [expr {$dx0 + 3000}] [expr {$dy0 - $ring + 100}]
    lassign [apply $term VDD [lindex $inverters 0]] - vdd0 - vdd1
    stack::rect m1 [lindex $inverters 0] $vdd0 [expr {$dx1 - 300}] $vdd1

    # Inverter pins lifted to Metal2 and Metal3
    set a1 [apply $term A [lindex $inverters 0]]
    set y1 [apply $term Y [lindex $inverters 0]]
    set a2 [apply $term A [lindex $inverters 1]]
    set y2 [apply $term Y [lindex $inverters 1]]
    # Inputs lift left of their cells, clear of the output strip beside them
    foreach name {a1 a2} {
        lassign [set $name] px0 py0 px1 py1
        stack::rect m1 [expr {$px0 - 1600}] $py0 $px1 $py1
        set $name [list [expr {$px0 - 1600}] [expr {$py0 - 120}] [expr {$px0 - 600}] [expr {$py1 + 120}]]
        stack::post {*}[set $name] 1 2
    }
    lassign $y1 px0 py0 px1 -
    stack::post $px0 $py0 [expr {$px1 + 200}] [expr {$py0 + 600}] 1 2
    lassign $y2 px0 - px1 py1
    set y2 [list $px0 [expr {$py1 - 600}] [expr {$px1 + 200}] $py1]
    stack::post {*}$y2 1 3

    # ENB: inverter 1 out to inverter 2 in and up to the switch gates
    set enb_x 16000
    set ya [lindex $y1 1]
    stack::rect m2 [lindex $y1 0] $ya [expr {$enb_x + 500}] [expr {$ya + 600}]
    stack::rect m2 [lindex $a2 0] $ya [lindex $a2 2] [lindex $a2 3]
    stack::post $enb_x $ya [expr {$enb_x + 500}] [expr {$ya + 500}] 2 3
    set channel_enb [list [expr {$top + 2500}] [expr {$top + 3500}]]
    set channel_xb [list [expr {$top + 1500}] [expr {$top + 2000}]]
    stack::rect m3 $enb_x $ya [expr {$enb_x + 500}] [lindex $channel_enb 1]
    set channel_enb_right [expr {$middle + 500}]
    stack::rect m3 $enb_x [lindex $channel_enb 0] $channel_enb_right [lindex $channel_enb 1]
    stack::rect m3 [expr {$middle - 500}] $enb_low $channel_enb_right [lindex $channel_enb 1]

    # CG: inverter 2 out, left on Metal3 and down to the column's post
    lassign $y2 - - yx1 yy1
    stack::rect m3 -4800 [expr {$yy1 - 500}] $yx1 $yy1
    lassign [unit::area [dict get $stack CG]] - cg_low - cg_high
    stack::rect m3 -4800 $cg_low -3800 $yy1

    # EN: from the top edge to inverter 1 and the divider
    set en_x 0
    set outer_top [expr {$inner_top + $ring}]
    lassign $a1 ax0 ay0 ax1 ay1
    stack::rect m4 $en_x $ay0 [expr {$en_x + 1000}] $outer_top
    stack::post $en_x $ay0 [expr {$en_x + 1000}] $ay1 2 4
    stack::rect m2 $en_x $ay0 $ax1 $ay1

    # X BIAS
    # EN to XB through rxt, XB to VSS through rxb, XB to XP and XN through rxf
    set bias_low [expr {$dy1 + $ring + 8000}]
    set columns {20000 24000 28000}
    stack::place ${cell}_rxt [lindex $columns 0] $bias_low
    stack::place ${cell}_rxb [lindex $columns 1] $bias_low
    set feed_low [expr {$bias_low + max([lindex [dict get $rxt size] 1], [lindex [dict get $rxb size] 1]) + 6000}]
    stack::place ${cell}_rxf [lindex $columns 2] $feed_low
    set head {{leaf terminal x y} {
        lassign [lrange [dict get $leaf $terminal] 1 4] x0 y0 x1 y1
        list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]}}
    set rxt_a [apply $head $rxt A [lindex $columns 0] $bias_low]
    set rxt_b [apply $head $rxt B [lindex $columns 0] $bias_low]
    set rxb_a [apply $head $rxb A [lindex $columns 1] $bias_low]
    set rxb_b [apply $head $rxb B [lindex $columns 1] $bias_low]
    set rxp_a [apply $head $rxf A [lindex $columns 2] $feed_low]
    set rxp_b [apply $head $rxf B [lindex $columns 2] $feed_low]

    # Heads are too short for a Via1, so each lift grows Metal1 off the body
    set lift {{pin way} {
        lassign $pin x0 y0 x1 y1
        if {$way eq "down"} {
            set grown [list $x0 [expr {$y0 - 400}] $x1 $y1]
        } else {
            set grown [list $x0 $y0 $x1 [expr {$y1 + 400}]]
        }
        stack::post {*}$grown 1 2
        return $grown}}
    set rxt_a [apply $lift $rxt_a down]
    set rxt_b [apply $lift $rxt_b up]
    set rxb_b [apply $lift $rxb_b up]
    set rxp_a [apply $lift $rxp_a down]

    # EN to rxt's lower head
    stack::post $en_x [lindex $rxt_a 1] [expr {$en_x + 1000}] [expr {[lindex $rxt_a 1] + 600}] 2 4
    stack::rect m2 $en_x [lindex $rxt_a 1] [lindex $rxt_a 2] [lindex $rxt_a 3]

    # rxb's lower head to the driver ring
    stack::rect m1 [lindex $rxb_a 0] [expr {$dy1 + 100}] [lindex $rxb_a 2] [lindex $rxb_a 3]
    stack::rect m1 [expr {$dx1 - 1000}] [expr {$dy1 + 100}] [lindex $rxb_a 2] [expr {$dy1 + $ring - 100}]

    # XB node: rxt and rxb upper heads, rxf lower head, and the line to the N side
    set xb_y [expr {[lindex $rxp_a 1] - 3000}]
    foreach pin [list $rxt_b $rxb_b $rxp_a] {
        stack::rect m2 [lindex $pin 0] [expr {min([lindex $pin 1], $xb_y)}] [lindex $pin 2] \
            [expr {max([lindex $pin 3], $xb_y + 500)}]
    }
    set xb_x 34500
    stack::rect m2 [lindex $rxt_b 0] $xb_y [expr {$xb_x + 500}] [expr {$xb_y + 500}]
    stack::post $xb_x $xb_y [expr {$xb_x + 500}] [expr {$xb_y + 500}] 2 4
    stack::rect m4 $xb_x $xb_y [expr {$xb_x + 500}] [lindex $channel_xb 1]
    set xn_x [expr {$axis - $xb_x - 500}]
    stack::rect m4 $xb_x [lindex $channel_xb 0] [expr {$xn_x + 500}] [lindex $channel_xb 1]

    # rxf's upper head to XP, and its copy on the N side to XN
    set x_rows {}
    foreach {side column} [list P [lindex $columns 2] N [expr {$axis - [lindex $columns 2] - $narrow}]] {
        if {$side eq "N"} {
            stack::place ${cell}_rxf $column $feed_low
            set pin_a [apply $lift [apply $head $rxf A $column $feed_low] down]
            set pin_b [apply $head $rxf B $column $feed_low]
            stack::post $xn_x [lindex $pin_a 1] [expr {$xn_x + 500}] [expr {[lindex $pin_a 1] + 600}] 2 4
            stack::rect m2 $xn_x [lindex $pin_a 1] [lindex $pin_a 2] [lindex $pin_a 3]
            stack::rect m4 $xn_x [lindex $pin_a 1] [expr {$xn_x + 500}] [lindex $channel_xb 1]
        } else {
            set pin_b $rxp_b
        }
        lassign $pin_b bx0 by0 bx1 by1
        set post [list [expr {$column + 2000}] [expr {$by0 - 1000}] [expr {$column + 5000}] [expr {$by1 + 1000}]]
        set tab [list [expr {$column + 2000}] [expr {$by0 - 1000}] [expr {$outer - 600}] [expr {$by1 + 1000}]]
        if {$side eq "N"} {
            set post [mirror $axis {*}[list [expr {$axis - $column - $narrow + 2000}] [lindex $post 1] \
                [expr {$axis - $column - $narrow + 5000}] [lindex $post 3]]]
            set tab [mirror $axis {*}[list [expr {$axis - $column - $narrow + 2000}] [lindex $tab 1] \
                [expr {$outer - 600}] [lindex $tab 3]]]
            set link [list [lindex $post 2] $by0 $bx0 $by1]
        } else {
            set link [list $bx1 $by0 [lindex $post 0] $by1]
        }
        stack::post {*}$post 1 5
        stack::rect m1 {*}$link
        stack::rect m5 {*}$tab
    }

    # VDD
    # One TopMetal2 strap from the lowest bypass row, round the CG column, to
    # the driver, sized as the unit's supply strap.
    set vdd_w [stack::snap [expr {max(8000, int(ceil([dict get $params straps supply topmetal2_um] * 1000)))}]]
    set bx0 $cb_left
    set by0 $cb_bottom
    set vdd_y [expr {$by0 + 24000}]
    set vdd_x [expr {$cg_left + 6000}]
    set vdd_top [expr {$dy1 - 300 - $vdd_w}]
    # TopVia2 lands on a TopMetal1 pad left of the plates
    stack::rect m7 $vdd_x [expr {$vdd_y - 12000}] $bx0 $vdd_y
    stack::rect m6 [expr {$bx0 - 12000}] [expr {$vdd_y - 12000}] [expr {$bx0 + 600}] $vdd_y
    stack::fill via6 [expr {$bx0 - 12000 + 100}] [expr {$vdd_y - 12000 + 100}] [expr {$bx0 - 100}] [expr {$vdd_y - 100}]
    stack::rect m7 $vdd_x [expr {$vdd_y - 12000}] [expr {$vdd_x + $vdd_w}] [expr {$vdd_top + $vdd_w}]
    stack::rect m7 $vdd_x $vdd_top [expr {$dx1 - 300}] [expr {$vdd_top + $vdd_w}]
    set pad [list [expr {$dx1 - 5000}] $vdd0 [expr {$dx1 - 800}] [expr {$dy1 - 300}]]
    stack::post {*}$pad 1 6
    stack::fill via6 [expr {[lindex $pad 0] + 100}] [expr {[lindex $pad 1] + 100}] \
        [expr {[lindex $pad 2] - 100}] [expr {[lindex $pad 3] - 100}]
    set vdd_port [list $vdd_x [expr {$vdd_y - 12000}] [expr {$vdd_x + $vdd_w}] $vdd_y]

    # CG COLUMN
    for {set k 0} {$k < $cg_count} {incr k} {
        stack::place ${cell}_cg $cg_left [expr {$cg_top - $cg_h - $k * ($cg_h + 1200)}]
    }
    lassign [unit::area [dict get $stack CG]] - cg_low - cg_high
    stack::rect m6 [expr {$cg_right + 600 - 12000}] $cg_top [expr {$cg_right + 600}] $cg_high
    stack::rect m6 [expr {$cg_right + 600}] $cg_low -2830 $cg_high
    stack::post -4800 $cg_low -2830 $cg_high 2 6
    stack::rect m2 -4800 $cg_low [expr {$stack_left + 230}] $cg_high
    stack::rect m5 [expr {$cg_right + 600}] {*}[linsert $tie 1 -2830]
    stack::post -4800 [lindex $tie 0] -2830 [lindex $tie 1] 1 5
    stack::rect m1 -4800 [lindex $tie 0] [expr {$stack_left + 500}] [lindex $tie 1]

    # RF INPUTS TO THE UNIT EDGES
    # INP crosses above the CG column on Metal2 to Metal5, since its gate current is large
    stack::rect m2 $outer_left $inp_low [expr {$stack_left + 230}] $inp_high
    stack::post $outer_left [expr {$inp_low - 2000}] [expr {$stack_left - 2000}] $inp_high 2 5
    lassign [unit::area [dict get $stack INN]] - inn_low - inn_high
    stack::rect m2 [expr {$stack_right - 230}] $inn_low $outer_right $inn_high

    # RINGS
    # Each ring joins the stack's ring in Metal1, as the substrate is no VSS wire
    stack::place ${cell}_ring $inner_left $inner_bottom
    stack::rect m1 [expr {$cg_left - 900}] [expr {$inner_bottom - 300}] [expr {$cg_left - 400}] $cg_bottom
    stack::rect m1 [expr {$stack_left + 2000}] [expr {$inner_bottom - 300}] \
        [expr {$stack_left + 30000}] [expr {$stack_bottom + 300}]
    stack::rect m1 [expr {$middle - 10000}] [expr {$stack_top - 500}] \
        [expr {$middle + 10000}] [expr {[lindex $block 1] - $ring + 100}]
    stack::place ${cell}_switch_ring {*}[lrange $block 0 1]
    stack::place ${cell}_driver_ring [lindex $driver 0] [lindex $driver 1]

    # PORTS
    set edge 2000
    stack::pin INP 1 metal2 $outer_left $inp_low [expr {$outer_left + $edge}] $inp_high
    stack::pin INN 2 metal2 [expr {$outer_right - $edge}] $inn_low $outer_right $inn_high
    foreach {name index} {DP 3 DN 4} {
        stack::rect m7 {*}[unit::area [dict get $stack $name]]
        stack::pin $name $index metal7 {*}[unit::area [dict get $stack $name]]
    }
    stack::pin EN 5 metal4 $en_x [expr {$outer_top - $edge}] [expr {$en_x + 1000}] $outer_top
    stack::pin VDD 6 metal7 {*}$vdd_port
    stack::rect m7 {*}[unit::area [dict get $stack VSS]]
    stack::pin VSS 7 metal7 {*}[unit::area [dict get $stack VSS]]

    # TERMINALS FOR THE CORE'S TILING
    set terminals [dict create \
        INP [list m2 $outer_left $inp_low [expr {$outer_left + $edge}] $inp_high] \
        INN [list m2 [expr {$outer_right - $edge}] $inn_low $outer_right $inn_high] \
        EN [list m4 $en_x [expr {$outer_top - $edge}] [expr {$en_x + 1000}] $outer_top] \
        VDD [list m7 {*}$vdd_port] \
        VSS [dict get $stack VSS] \
        DP [dict get $stack DP] \
        DN [dict get $stack DN] \
        bypass [list $cb_left $cb_bottom [expr {$cb_left + $cb_width}] $cb_top] \
        bypass_feet [lrange $cb_boxes [expr {($cb_rows - 1) * $cb_columns}] end] \
        keepout [list [list $stack_left $stack_bottom $stack_right $stack_top] \
            [list [expr {[lindex $block 0] - 3000}] $stack_top [expr {[lindex $block 2] + 3000}] [expr {$top + 6500}]] \
            [list [expr {$outer - 3600}] $stack_top [expr {$inner + $slot + 3600}] [expr {$grid_top + 3600}]] \
            [list [expr {$axis - $inner - $slot - 3600}] $stack_top [expr {$axis - $outer + 3600}] [expr {$grid_top + 3600}]] \
            [list [expr {$outer_left - 3000}] [expr {$inp_low - 5000}] $stack_left [expr {$inp_high + 3000}]]] \
        ring [list $outer_left [expr {$inner_bottom - $ring}] $outer_right $outer_top]]
    set p_sheet [expr {$p_right - $sw_height / 2}]
    set labels [dict create \
        cg [list m3 -4300 [expr {($cg_low + $cg_high) / 2}]] \
        xp [list m5 $p_sheet [expr {$sw_bottom + 5000}]] \
        xn [list m5 [expr {$axis - $p_sheet}] [expr {$sw_bottom + 5000}]] \
        enb [list m3 $middle [expr {$enb_low + 500}]] \
        xb [list m4 [expr {$xb_x + 250}] [expr {$xb_y + 250}]]]
    dict set terminals labels $labels
    dict set terminals junctions [dict get $stack junctions]

    # GATE PATH OF EACH SIDE, for the tool (um): the crossing, then the stack's own
    set post_h [expr {($inp_high - $inp_low + 2000) / 1000.0}]
    set bus_h [expr {($inp_high - $inp_low) / 1000.0}]
    set crossing [expr {($stack_left - 2000 - $outer_left) / 1000.0}]
    dict set terminals gate [dict create \
        INP [concat [list [list crossing line $crossing [list m2 $post_h m3 $post_h m4 $post_h m5 $post_h]] \
                [list crossing_end line 2.0 [list m2 $bus_h]]] [dict get $stack gate INP]] \
        INN [concat [list [list crossing line [expr {($outer_right - $stack_right) / 1000.0}] \
                [list m2 [expr {($inn_high - $inn_low) / 1000.0}]]]] [dict get $stack gate INN]]]

    # OUTPUT
    select top cell
    stack::write_cell $cell

    # Magic's hierarchical output processing took minutes here and is off: the
    # top cell only adds metal and cuts of nets its subcells already carry.
    cif *hier write disable
    cif *array write disable
    gds write $cell
    set channel [open $cell.terminals.tcl w]
    puts $channel "# Generated by layout/pa_unit.tcl: terminal boxes of $cell in nm"
    dict for {key value} $terminals {
        puts $channel [list $key $value]
    }
    close $channel
    lef write $lef_file -hide
    cd $root
}

if {[catch unit::main message]} {
    puts stderr "pa_unit: $message\n$::errorInfo"
    exit 1
}
exit 0
