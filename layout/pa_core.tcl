source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval core {
    variable root [pwd]
}

proc core::read_params {path} {
    set params [::dictfile::read $path]
    foreach key {damp_tiles damp_rows damp_fingers damp_wf_um damp_gate_l_um damp_bars damp_w_um
            damp_l_um rep_nf rep_wf_um l_um feed_w_um feed_l_um} {
        ::dictfile::number $path $params $key
    }
    foreach key {damp_tiles damp_rows damp_fingers damp_bars rep_nf} {
        set value [dict get $params $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: $key must be a positive count, not $value"
        }
    }
    return $params
}

proc core::shift {box dx {dy 0}} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc core::area {entry} {
    return [lrange $entry 1 4]
}

# MAIN
proc core::main {} {
    variable root
    global env

    set params_file build/sizing/pa_core.params.tcl
    set cell pa_core
    set layout_dir build/layout
    set lef_dir build/lef
    foreach {variable name} {CORE_PARAMS params_file CORE_CELL cell
            CORE_LAYOUT layout_dir CORE_LEF lef_dir} {
        if {[info exists env($variable)] && $env($variable) ne ""} {
            set $name $env($variable)
        }
    }
    set mag_dir [file join $root $layout_dir]
    set lef_file [file join $root $lef_dir $cell.lef]
    foreach name [concat $cell [lmap leaf {damp bar feed replica replica_ring ring} {string cat ${cell}_$leaf}]] {
        file delete [file join $mag_dir $name.mag]
    }
    file delete [file join $mag_dir $cell.gds] [file join $mag_dir $cell.labels.txt] \
        [file join $mag_dir $cell.keepout.txt] [file join $mag_dir $cell.gatepath.tcl] $lef_file

    set params [read_params [file join $root $params_file]]
    set unit [::dictfile::read [file join $mag_dir pa_unit.terminals.tcl]]
    foreach leaf {moscap guard_ring switch rppd} {
        uplevel #0 [list source [file join $stack::here leaf $leaf.tcl]]
    }
    file mkdir $mag_dir [file dirname $lef_file]
    cd $mag_dir

    # UNIT ROW
    # Units stand side by side, each gap carrying the INN riser of the unit on
    # its left and the INP riser of the unit on its right, 10 um wide and
    # 6 um apart (TM2.bR), 2 um off each unit.
    set units 4
    lassign [dict get $unit ring] unit_left unit_bottom unit_right unit_top
    set pitch [stack::snap [expr {$unit_right - $unit_left + 30000}]]
    set origins {}
    for {set k 0} {$k < $units} {incr k} {
        lappend origins [expr {$k * $pitch}]
    }
    set row_left [expr {$unit_left - 12000}]
    set row_right [expr {[lindex $origins end] + $unit_right + 12000}]
    set riser 10000

    # INPUT BUSES
    # 24 um of TopMetal1 and TopMetal2 each, 5 um apart (TM2.bR)
    set inp_bus [list [expr {$unit_top + 3000}] [expr {$unit_top + 27000}]]
    set inn_bus [list [expr {$unit_top + 32000}] [expr {$unit_top + 56000}]]

    # DAMPING PLAN
    # The tiles carry Metal1, so the ring jumpers of the outer units pass
    # outside the array and the inner units' rings reach VSS through their stacks.
    set damp_tile [list [dict get $params damp_fingers] [dict get $params damp_rows] \
        [stack::nm [dict get $params damp_wf_um] damp_wf_um] [stack::nm [dict get $params damp_gate_l_um] damp_gate_l_um]]
    lassign [dict get [geometry::moscap {*}$damp_tile] size] tile_w tile_h
    set count [dict get $params damp_tiles]
    set jumpers [list [expr {$unit_left + 4000}] [expr {[lindex $origins end] + $unit_right - 8000}]]
    set span [expr {[lindex $jumpers 1] - [lindex $jumpers 0] - 4000 - 2 * 3000}]
    set columns [expr {min($count, ($span + 1200) / ($tile_w + 1200))}]
    if {$columns < 1} {
        error "a damping tile of [expr {$tile_w / 1000.0}] um is wider than the core's row"
    }
    set rows [expr {($count + $columns - 1) / $columns}]
    set array_w [expr {$columns * ($tile_w + 1200) - 1200}]
    set array_left [expr {(($row_left + $row_right - $array_w) / 20) * 10}]
    set array_top [expr {$unit_bottom - 34000}]
    set array_bottom [expr {$array_top - $rows * ($tile_h + 1200) + 1200}]
    set bar_w [stack::nm [dict get $params damp_w_um] damp_w_um]
    set bar_l [expr {round([dict get $params damp_l_um] * 1000.0)}]
    set bars [dict get $params damp_bars]

    # RING PLAN
    set ring 600
    set feed_left [expr {$row_left - 50000}]
    set inner_left [expr {$feed_left - 2000}]
    set inner_right [expr {$row_right + 2000}]
    set inner_bottom [expr {$array_bottom - 600 - 2000}]
    set inner_top [expr {[lindex $inn_bus 1] + 2000}]
    set outer_left [expr {$inner_left - $ring}]
    set outer_right [expr {$inner_right + $ring}]
    set outer_top [expr {$inner_top + $ring}]

    # LEAF CELLS
    leaf::moscap ${cell}_damp {*}$damp_tile
    set bar [leaf::rppd ${cell}_bar $bar_w $bar_l]
    set narrow [stack::nm [dict get $params feed_w_um] feed_w_um]
    set feed [leaf::rppd ${cell}_feed $narrow [expr {round([dict get $params feed_l_um] * 1000.0)}]]
    set replica [leaf::switch ${cell}_replica [dict get $params rep_nf] \
        [stack::nm [dict get $params rep_wf_um] rep_wf_um] [stack::nm [dict get $params l_um] l_um]]
    lassign [dict get $replica size] rep_w rep_h
    set rep_ring [list [expr {$feed_left + 2000}] [expr {$unit_top - 40000}] \
        [expr {$feed_left + 2000 + $rep_w + 4000}] [expr {$unit_top - 40000 + $rep_h + 4000}]]
    leaf::guard_ring ${cell}_replica_ring [expr {[lindex $rep_ring 2] - [lindex $rep_ring 0]}] \
        [expr {[lindex $rep_ring 3] - [lindex $rep_ring 1]}] $ring
    leaf::guard_ring ${cell}_ring [expr {$inner_right - $inner_left}] \
        [expr {$inner_top - $inner_bottom}] $ring

    load $cell
    foreach origin $origins {
        stack::place pa_unit $origin 0
    }

    # INPUT RISERS
    # TopMetal1 and TopMetal2 risers from each unit's gate pin up to the
    # buses; INN crosses the INP bus on TopMetal2 alone.
    set inp_left {}
    set inn_left {}
    set inn_right {}
    set turn [expr {[lindex $inp_bus 0] - 1640}]
    # Each riser starts on a 20 um post from Metal2, for its cuts
    set post_h 20000
    foreach origin $origins {
        lassign [core::shift [core::area [dict get $unit INP]] $origin] px0 py0 px1 py1
        set x1 [expr {$px0 - 2000}]
        set x0 [expr {$x1 - $riser}]
        stack::rect m2 $x0 $py0 $px1 $py1
        set inp_post [stack::post $x0 $py0 $x1 [expr {$py0 + $post_h}] 2 7]
        stack::rect m6 $x0 $py0 $x1 [lindex $inp_bus 1]
        stack::rect m7 $x0 $py0 $x1 [lindex $inp_bus 1]
        stack::fill via6 [expr {$x0 + 100}] [expr {[lindex $inp_bus 0] + 100}] \
            [expr {$x1 - 100}] [expr {[lindex $inp_bus 1] - 100}]
        lappend inp_left $x0

        lassign [core::shift [core::area [dict get $unit INN]] $origin] nx0 ny0 nx1 ny1
        set x0 [expr {$nx1 + 2000}]
        set x1 [expr {$x0 + $riser}]
        stack::rect m2 $nx0 $ny0 $x1 $ny1
        set inn_post [stack::post $x0 $ny0 $x1 [expr {$ny0 + $post_h}] 2 7]
        stack::rect m6 $x0 $ny0 $x1 $turn
        stack::rect m7 $x0 $ny0 $x1 [lindex $inn_bus 1]
        stack::fill via6 [expr {$x0 + 100}] [expr {$turn - 3900}] [expr {$x1 - 100}] [expr {$turn - 100}]
        lappend inn_left $x0
        lappend inn_right $x1
    }

    # INPUT BUSES AND PORTS
    # Each bus is fed from the middle gap, between units 2 and 3, where unit 3's
    # INP riser and unit 2's INN riser climb: INP on a 30 um TopMetal1 stub up
    # through the INN bus, INN on its own TopMetal2, both to the top edge.
    # INP's TopMetal2 stands between the INN crossings, INN's TopMetal1 beside
    # the INP stub; each piece meets the other layer at both ends.
    set bus_left [expr {$feed_left - 1000}]
    set bus_right [lindex $inn_right end]
    set stub [list [expr {[lindex $inp_left 2] - 10000}] [expr {[lindex $inp_left 2] + $riser + 10000}]]
    set inn_feed [list [lindex $inn_left 1] [lindex $inn_right 1]]
    stack::rect m6 $bus_left [lindex $inp_bus 0] $bus_right [lindex $inp_bus 1]
    stack::rect m7 $bus_left [lindex $inn_bus 0] $bus_right [lindex $inn_bus 1]
    set pieces {}
    set from $bus_left
    foreach x0 $inn_left x1 $inn_right {
        lappend pieces [list m7 $from [expr {$x0 - 5000}] $inp_bus]
        set from [expr {$x1 + 5000}]
    }
    lappend pieces [list m6 $bus_left [expr {[lindex $stub 0] - 1640}] $inn_bus] \
        [list m6 [expr {[lindex $stub 1] + 1640}] $bus_right $inn_bus]
    foreach piece $pieces {
        lassign $piece layer x0 x1 band
        lassign $band y0 y1
        stack::rect $layer $x0 $y0 $x1 $y1
        foreach {a b} [list $x0 [expr {min($x1, $x0 + 10000)}] [expr {max($x0, $x1 - 10000)}] $x1] {
            stack::fill via6 [expr {$a + 100}] [expr {$y0 + 100}] [expr {$b - 100}] [expr {$y1 - 100}]
        }
    }
    stack::rect m6 [lindex $stub 0] [lindex $inp_bus 1] [lindex $stub 1] $outer_top
    stack::rect m7 [lindex $inn_feed 0] [lindex $inn_bus 1] [lindex $inn_feed 1] $outer_top

    # GATE PATH OF EACH SIDE, for the tool (um): the feed, the bus with a tap
    # at each riser, then each unit's riser, its post and the unit's own path
    set um {{nm} {expr {$nm / 1000.0}}}
    set w_riser [apply $um $riser]
    set w_inp [apply $um [expr {[lindex $inp_bus 1] - [lindex $inp_bus 0]}]]
    set w_inn [apply $um [expr {[lindex $inn_bus 1] - [lindex $inn_bus 0]}]]
    set inp_pieces [list [list [apply $um $bus_left] [apply $um $bus_right] [list m6 $w_inp]]]
    set inn_pieces [list [list [apply $um $bus_left] [apply $um $bus_right] [list m7 $w_inn]]]
    foreach piece $pieces {
        lassign $piece layer x0 x1
        if {$layer eq "m7"} {
            lappend inp_pieces [list [apply $um $x0] [apply $um $x1] [list m7 $w_inp]]
        } else {
            lappend inn_pieces [list [apply $um $x0] [apply $um $x1] [list m6 $w_inn]]
        }
    }
    set centre {{x0 width} {expr {($x0 + $width / 2) / 1000.0}}}
    set inp_taps [lmap x $inp_left {apply $centre $x $riser}]
    set inn_taps [lmap x $inn_left {apply $centre $x $riser}]
    lassign [core::area [dict get $unit INP]] - py0 - py1
    lassign [core::area [dict get $unit INN]] - ny0 - ny1
    set gatepath [dict create units $units \
        INP [dict create \
            core [list [list stub line [apply $um [expr {$outer_top - [lindex $inp_bus 1]}]] \
                    [list m6 [apply $um [expr {[lindex $stub 1] - [lindex $stub 0]}]]]] \
                [list bus bus $inp_pieces $inp_taps [apply $centre [lindex $stub 0] \
                    [expr {[lindex $stub 1] - [lindex $stub 0]}]]]] \
            unit [concat [list [list riser line [apply $um [expr {[lindex $inp_bus 0] - $py0 - $post_h}]] \
                    [list m6 $w_riser m7 $w_riser]] \
                [list post cuts $inp_post]] [dict get $unit gate INP]]] \
        INN [dict create \
            core [list [list feed line [apply $um [expr {$outer_top - [lindex $inn_bus 1]}]] \
                    [list m7 $w_riser]] \
                [list bus bus $inn_pieces $inn_taps [apply $centre [lindex $inn_feed 0] $riser]]] \
            unit [concat [list [list riser line [apply $um [expr {$turn - $ny0 - $post_h}]] \
                    [list m6 $w_riser m7 $w_riser]] \
                [list over_inp line [apply $um [expr {[lindex $inn_bus 0] - $turn}]] [list m7 $w_riser]] \
                [list post cuts $inn_post]] [dict get $unit gate INN]]]]
    set channel [open $cell.gatepath.tcl w]
    puts $channel "# Generated by layout/pa_core.tcl: drawn gate path of each side of $cell, lengths and\
        widths in um; read by sizing/gatepath.tcl"
    dict for {key value} $gatepath {
        puts $channel [list $key $value]
    }
    close $channel

    # BIAS REPLICA AND FEEDS
    # The replica's drain sheet covers its gate bus, so one post ties gate and
    # drain to IBIAS; the feeds run from IBIAS up to the buses.
    lassign $rep_ring rx0 ry0 rx1 ry1
    set rep_x [expr {$rx0 + 2000}]
    set rep_y [expr {$ry0 + 2000}]
    stack::place ${cell}_replica $rep_x $rep_y
    lassign [core::shift [core::area [dict get $replica G]] $rep_x $rep_y] gx0 gy0 gx1 gy1
    stack::post $gx0 $gy0 $gx1 [expr {$gy1 + 600}] 2 5
    lassign [core::shift [core::area [dict get $replica S]] $rep_x $rep_y] sx0 sy0 sx1 sy1
    stack::rect m1 $rx0 $sy0 $sx1 $sy1
    set ibias_y [expr {$ry1 + $ring + 3000}]
    stack::rect m2 $gx0 $gy0 [expr {$gx0 + 600}] [expr {$ibias_y + 600}]
    stack::rect m2 $outer_left $ibias_y [expr {$feed_left + 30000}] [expr {$ibias_y + 600}]

    set feeds {}
    foreach {name bus level} [list inp $inp_bus 6 inn $inn_bus 7] offset {12000 24000} {
        set fx [expr {$feed_left + $offset}]
        set fy [expr {[lindex $bus 0] - [lindex [dict get $feed size] 1] - 3000}]
        stack::place ${cell}_feed $fx $fy
        lassign [core::shift [core::area [dict get $feed A]] $fx $fy] ax0 ay0 ax1 ay1
        stack::rect m1 $ax0 [expr {$ay0 - 400}] $ax1 $ay1
        stack::post $ax0 [expr {$ay0 - 400}] $ax1 $ay1 1 2
        stack::rect m2 $ax0 $ibias_y $ax1 $ay1
        lassign [core::shift [core::area [dict get $feed B]] $fx $fy] bx0 by0 bx1 by1
        set post [list [expr {$bx0 - 1500}] [lindex $bus 0] [expr {$bx1 + 1500}] [expr {[lindex $bus 0] + 2500}]]
        stack::rect m1 $bx0 $by0 $bx1 [lindex $post 3]
        stack::post {*}$post 1 $level
    }

    # DAMPING
    # Bars along the array's top edge, centred under the gap between units 2
    # and 3: DMP reaches the tiles' Metal5 sheet, VSS a Metal1 to Metal5 strap
    # that climbs to a TopMetal2 spine in the gap. The strap keeps off
    # TopMetal1, so the VDD bridges cross it.
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$array_left + ($k % $columns) * ($tile_w + 1200)}]
        set y [expr {$array_top - $tile_h - ($k / $columns) * ($tile_h + 1200)}]
        stack::place ${cell}_damp $x $y
    }
    set gap_middle [expr {(([lindex $origins 1] + $unit_right + [lindex $origins 2] + $unit_left) / 20) * 10}]
    lassign [dict get $bar size] bar_cell_w bar_cell_h
    set bars_w [expr {$bars * ($bar_w + 1000) - 1000}]
    set bars_left [expr {(($gap_middle - $bars_w / 2) / 10) * 10}]
    set bar_y [expr {$array_top + 3000}]
    for {set k 0} {$k < $bars} {incr k} {
        set x [expr {$bars_left + $k * ($bar_w + 1000)}]
        stack::place ${cell}_bar $x $bar_y
        lassign [core::shift [core::area [dict get $bar A]] $x $bar_y] ax0 ay0 ax1 ay1
        stack::rect m1 $ax0 [expr {$array_top + 1000}] $ax1 $ay1
        stack::post $ax0 [expr {$array_top + 1000}] $ax1 [expr {$ay0 - 300}] 1 5
        stack::rect m5 $ax0 [expr {$array_top + 600}] $ax1 [expr {$ay0 - 300}]
        lassign [core::shift [core::area [dict get $bar B]] $x $bar_y] bx0 by0 bx1 by1
        stack::rect m1 $bx0 $by0 $bx1 [expr {$by1 + 3000}]
        stack::post $bx0 [expr {$by1 + 300}] $bx1 [expr {$by1 + 3000}] 1 5
    }
    lassign [core::area [dict get $bar B]] - - - b_top
    set vss_strap [list $bars_left [expr {$bar_y + $b_top + 300}] \
        [expr {$bars_left + $bars_w}] [expr {$bar_y + $b_top + 3000}]]
    foreach level {m1 m2 m3 m4 m5} {
        stack::rect $level {*}$vss_strap
    }

    # SUPPLY
    # VSS: two TopMetal2 buses across the core, under the units' VDD straps,
    # tapped to each unit's VSS strap, with the damping spine in the middle
    # gap. VDD: TopMetal1 bridges from each bypass array down to the damping
    # array. The VSS port sits on the upper bus midway along the core, so the
    # source current of the outer units crosses two units of bus, not four.
    lassign [dict get $unit bypass] bp0 bp1 bp2 bp3
    lassign [core::area [dict get $unit VDD]] - vdd_low
    set vss_buses [list [list [expr {$array_top + 1000}] [expr {$array_top + 24000}]] \
        [list [expr {$array_top + 29000}] [expr {min($array_top + 52000, $vdd_low - 5000)}]]]
    if {[lindex $vss_buses 1 1] - [lindex $vss_buses 1 0] < 10000} {
        error "the upper VSS bus is [expr {([lindex $vss_buses 1 1] - [lindex $vss_buses 1 0]) / 1000.0}] um\
            tall under the units' VDD straps"
    }
    foreach bus $vss_buses {
        stack::rect m7 [expr {[lindex $origins 0] + $bp0}] [lindex $bus 0] \
            [expr {[lindex $origins end] + $bp2}] [lindex $bus 1]
    }
    set vss_bus [lindex $vss_buses 1]
    lassign [core::area [dict get $unit VSS]] vx0 vy0 vx1 vy1
    set taps 6
    set tap_w 20000
    foreach origin $origins {
        for {set k 0} {$k < $taps} {incr k} {
            set tap [expr {$bp0 + 20000 + $k * (($bp2 - $bp0 - 40000 - $tap_w) / ($taps - 1) / 10 * 10)}]
            stack::rect m7 [expr {$origin + $tap}] [lindex $vss_buses 0 0] [expr {$origin + $tap + $tap_w}] $vy1
        }
    }
    set spine [list [expr {$gap_middle - 7000}] [lindex $vss_strap 1] [expr {$gap_middle + 7000}] [lindex $vss_bus 1]]
    stack::rect m7 {*}$spine
    stack::post [lindex $spine 0] [lindex $vss_strap 1] [lindex $spine 2] [lindex $vss_strap 3] 5 7
    set vss_port [list [expr {$gap_middle - 7000}] [lindex $vss_bus 0] [expr {$gap_middle + 7000}] [lindex $vss_bus 1]]

    # Each bridge rises into a plate of the lowest bypass row, 25 um wide so
    # its TopMetal1 off the MIM stays under Slt.c.
    set bridges {}
    set feet [dict get $unit bypass_feet]
    set last [expr {[llength $feet] - 1}]
    foreach origin $origins index {1 2 3 4} {
        foreach k [lsort -unique -integer [list 0 [expr {$last / 2}] $last]] {
            lassign [lindex $feet $k] fx0 fy0 fx1
            set x0 [expr {$origin + ($fx0 + $fx1 - 25000) / 20 * 10}]
            set bridge [list $x0 [expr {$array_top + 600}] [expr {$x0 + 25000}] [expr {$fy0 + 5000}]]
            if {[lindex $bridge 2] + 1640 > [lindex $spine 0] - 10000 &&
                    [lindex $bridge 0] - 1640 < [lindex $spine 2] + 10000} {
                continue
            }
            stack::rect m6 {*}$bridge
            lappend bridges $bridge
        }
    }

    # RING
    stack::place ${cell}_ring $inner_left $inner_bottom

    # BUS SHIELD
    # VSS Metal1 and Metal2 under both input buses from the feeds to the last
    # riser, the Metal1 joined to the ring: the band's metal density, where fill
    # would hide the buses' wiring from the benches
    set shield_left [expr {$feed_left + 24000 + [lindex [dict get $feed size] 0] + 5000}]
    set shield_right [lindex $inn_right end]
    # One strip under each bus, each under Slt.c's 30 um
    foreach {low high} [list [lindex $inp_bus 0] [lindex $inp_bus 1] [lindex $inn_bus 0] $inner_top] {
        stack::rect m1 $shield_left $low $shield_right [expr {$high == $inner_top ? $inner_top + 300 : $high}]
        stack::rect m2 $shield_left $low $shield_right $high
        for {set x [expr {$shield_left + 1000}]} {$x + 2000 < $shield_right} {incr x 100000} {
            stack::fill via1 $x [expr {$low + 100}] [expr {$x + 2000}] [expr {$high - 100}]
        }
    }
    # Metal1 links across the gap, so the lower strip reaches the ring too
    for {set x [expr {$shield_left + 1000}]} {$x + 2000 < $shield_right} {incr x 100000} {
        stack::rect m1 $x [lindex $inp_bus 1] [expr {$x + 2000}] [lindex $inn_bus 0]
    }
    # Damping tap straps down to the ring
    for {set column 0} {$column < min($count, $columns)} {incr column} {
        set last [expr {($count - 1 - $column) / $columns}]
        set x [expr {$array_left + $column * ($tile_w + 1200)}]
        set y [expr {$array_top - $tile_h - $last * ($tile_h + 1200)}]
        stack::rect m1 [expr {$x - 900}] [expr {$inner_bottom - 300}] [expr {$x - 400}] $y
    }
    stack::place ${cell}_replica_ring $rx0 $ry0
    foreach x $jumpers {
        stack::rect m1 $x [expr {$inner_bottom - 300}] [expr {$x + 4000}] [expr {$unit_bottom + 300}]
    }
    stack::rect m1 [expr {$rx0 - $ring}] [expr {$ry0 + 1000}] [expr {$outer_left + 300}] [expr {$ry0 + 3000}]

    # PORTS
    set edge 2000
    stack::pin INP 1 metal6 [lindex $stub 0] [expr {$outer_top - $edge}] [lindex $stub 1] $outer_top
    stack::pin INN 2 metal7 [lindex $inn_feed 0] [expr {$outer_top - $edge}] [lindex $inn_feed 1] $outer_top
    stack::pin IBIAS 3 metal2 $outer_left $ibias_y [expr {$outer_left + $edge}] [expr {$ibias_y + 600}]
    lassign [core::area [dict get $unit EN]] ex0 - ex1 -
    foreach origin $origins index {1 2 3 4} {
        stack::rect m4 [expr {$origin + $ex0}] $unit_top [expr {$origin + $ex1}] $outer_top
        stack::pin EN$index [expr {3 + $index}] metal4 [expr {$origin + $ex0}] [expr {$outer_top - $edge}] \
            [expr {$origin + $ex1}] $outer_top
    }
    set index 8
    foreach origin $origins unit_index {1 2 3 4} {
        foreach name {DP DN} {
            set box [core::shift [core::area [dict get $unit $name]] $origin]
            stack::rect m7 {*}$box
            stack::pin $name$unit_index $index metal7 {*}$box
            incr index
        }
    }
    # VDD on the bridge nearest the core's middle, as VSS
    set vdd_box [lindex $bridges 0]
    foreach bridge $bridges {
        if {abs([lindex $bridge 0] - $gap_middle) < abs([lindex $vdd_box 0] - $gap_middle)} {
            set vdd_box $bridge
        }
    }
    stack::pin VDD 16 metal6 {*}$vdd_box
    stack::pin VSS 17 metal7 {*}$vss_port

    # PROBE LABELS
    # Inner nets that the benches probe, written as texts on their drawing
    # layers by layout/labels.py after the GDS is written.
    set channel [open $cell.labels.txt w]
    puts $channel "# Generated by layout/pa_core.tcl: probe texts of $cell, name layer x y in nm"
    foreach origin $origins index {1 2 3 4} {
        dict for {name spot} [dict get $unit labels] {
            lassign $spot layer x y
            puts $channel [list xu${index}_$name $layer [expr {$origin + $x}] $y]
        }
        dict for {name spot} [dict get $unit junctions] {
            lassign $spot layer x y
            puts $channel [list xu${index}_xstack_$name $layer [expr {$origin + $x}] $y]
        }
    }
    # DMP on the damping sheet's top margin, clear of the tiles' holes
    puts $channel [list dmp m5 [expr {$array_left + $tile_w / 2}] [expr {$array_top + 450}]]
    close $channel

    # FILL KEEP-OUT
    # Magic extracts no capacitance to floating fill, so fill beside a net hides part of its wiring
    # from the benches. The stacks, the switch blocks, the off-state grids, the INP crossings, the
    # risers and the bus band stay clear on every filled layer; the bottom plates and the bus shield
    # carry the density there. Metal5 and TopMetal1 hold their density without fill.
    set lower {Activ,GatPoly,Metal1,Metal2,Metal3,Metal4,TopMetal2}
    set channel [open $cell.keepout.txt w]
    puts $channel "# Generated by layout/pa_core.tcl: fill keep-out of $cell, name layers x0 y0 x1 y1 in nm"
    puts $channel [list upper Metal5,TopMetal1 $outer_left [expr {$inner_bottom - $ring}] $outer_right $outer_top]
    foreach origin $origins index {1 2 3 4} {
        foreach box [dict get $unit keepout] name {stack switches grid_p grid_n inp} {
            lassign $box kx0 ky0 kx1 ky1
            puts $channel [list u${index}_$name $lower [expr {$origin + $kx0}] $ky0 [expr {$origin + $kx1}] $ky1]
        }
    }
    foreach left [lrange $origins 0 end-1] right [lrange $origins 1 end] {
        puts $channel [list risers $lower [expr {$left + $unit_right - 3000}] $unit_bottom \
            [expr {$right + $unit_left + 3000}] $outer_top]
    }
    # Under the buses the shield screens them from any Activ and GatPoly fill
    puts $channel [list buses [string map {Activ,GatPoly, {}} $lower] $outer_left \
        [expr {[lindex $inp_bus 0] - 3000}] $outer_right $outer_top]
    close $channel

    # OUTPUT
    stack::write_cell $cell

    # Magic's hierarchical output processing took minutes here and is off: the
    # top cell only adds metal and cuts of nets its subcells already carry.
    cif *hier write disable
    cif *array write disable
    gds write $cell
    lef write $lef_file -hide
    set channel [open $lef_file]
    set text [read $channel]
    close $channel
    set channel [open $lef_file w]
    puts $channel "# Generated by layout/pa_core.tcl with Magic's lef write -hide; remade by make build"
    puts -nonewline $channel $text
    close $channel
    cd $root
}

if {[catch core::main message]} {
    puts stderr "pa_core: $message\n$::errorInfo"
    exit 1
}
exit 0
