# Step 7, second part: one series RC across the core supply that damps the supply feed with the
# bypass of all units. The feed (lfeed, rfeed) and the bypass ring when a unit's current steps, as
# on an EN edge of one unit under drive, so C is the least multiple of the bypass on the ladder,
# up to damping_ratio_max, whose overshoot on the largest such step holds overshoot_max_mv, with
# R = sqrt(Lfeed / C). The NMOS capacitor's channel holds a part of R. The rest is built from equal
# rppd bars in parallel, each long enough for the bar to outweigh its heads.
namespace eval damping {
    variable ladder {1 1.5 2 3 4 6 8 12 16}
    variable lengths {8 6 4 3 2}
    variable most_channel 0.8
    variable step_s 1e-12
    variable steps 20000
}

# Peak rise (V) of the supply node after the load current falls by step_a at t = 0. The node holds
# the bypass and the damping branch, and reaches the source through the feed. Backward Euler steps
# of a fixed length, so the run is a count; at 1 ps a resonance near 1 GHz loses about half a
# percent of its peak to the method's own damping.
proc damping::overshoot {lfeed rfeed bypass capacitance resistance step_a} {
    variable step_s
    variable steps
    set h $step_s
    # states: feed current (into the node), supply node, damping capacitor
    set current 0.0
    set node 0.0
    set held 0.0
    set peak 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set a [expr {$lfeed / $h + $rfeed}]
        set b [expr {$bypass / $h + 1.0 / $resistance}]
        set c [expr {$capacitance / $h + 1.0 / $resistance}]
        # current = (lfeed/h current_old - node) / a; held = (C/h held_old + node/R) / c
        set k1 [expr {$lfeed / $h * $current / $a}]
        set k2 [expr {$capacitance / $h * $held / $c}]
        # node (b) = current + held / R + step + bypass/h node_old
        set rhs [expr {$bypass / $h * $node + $k1 + $k2 / $resistance + $step_a}]
        set node [expr {$rhs / ($b + 1.0 / $a - 1.0 / ($resistance * $resistance * $c))}]
        set current [expr {$k1 - $node / $a}]
        set held [expr {$k2 + $node / ($resistance * $c)}]
        set peak [expr {max($peak, $node)}]
    }
    return $peak
}

proc step::damping {state} {
    set design [dict get $state design]
    set kit [dict get $state kit]
    set path [dict get $design path]
    set units [dict get $design units]
    set lfeed [expr {[dict get $design lfeed_nh] * 1e-9}]
    set rfeed [dict get $design rfeed_ohm]
    set bypass [expr {$units * [dict get $state sizes bypass_mim_pf] * 1e-12}]
    if {[dict exists $state sizes bypass_c_pf]} {
        set bypass [expr {$bypass + $units * [dict get $state sizes bypass_c_pf] * 1e-12}]
    }
    set resonance [expr {1.0 / (2.0 * acos(-1) * sqrt($lfeed * $bypass))}]

    # largest drop of the supply current when one unit goes off, over states and corners
    set step 0.0
    dict for {corner line} [dict get $state sizes predict] {
        foreach {from to} {4 3 3 2 2 1} {
            set step [expr {max($step, [dict get $line idc_${from}on_ma] - [dict get $line idc_${to}on_ma])}]
        }
    }
    set step [expr {$step / 1000.0}]

    set limit [expr {[dict get $design overshoot_max_mv] / 1000.0}]
    set chosen {}
    foreach ratio $damping::ladder {
        if {$ratio > [dict get $design damping_ratio_max]} break
        set capacitance [expr {$ratio * $bypass}]
        set resistance [expr {sqrt($lfeed / $capacitance)}]
        set peak [damping::overshoot $lfeed $rfeed $bypass $capacitance $resistance $step]
        if {$peak <= $limit} {
            set chosen $ratio
            break
        }
    }
    if {$chosen eq {}} {
        error "$path: no damping branch up to key 'damping_ratio_max' = [dict get $design damping_ratio_max]\
            times the bypass holds a [format %.1f [expr {$step * 1000.0}]] mA step of one unit to key\
            'overshoot_max_mv' = [dict get $design overshoot_max_mv] ([format %.1f [expr {$peak * 1000.0}]] mV\
            at the largest)"
    }

    # The longest gate up to damp_gate_l_um whose channel holds at most most_channel of R, since a
    # long gate gives fewer devices and its channel is part of the damping resistance
    set tiles {}
    foreach length [lsort -real -decreasing [concat [dict get $design damp_gate_l_um] $damping::lengths]] {
        if {$length > [dict get $design damp_gate_l_um]} continue
        set tiles [decap::tiles $kit $design damping $capacitance 0 $length [dict get $design damp_fingers]]
        if {[dict get $tiles esr_ohm] <= $damping::most_channel * $resistance} break
    }
    set rest [expr {$resistance - [dict get $tiles esr_ohm]}]
    if {$rest < (1.0 - $damping::most_channel) * $resistance - 1e-12} {
        error "$path: the damping capacitor's channel holds [format %.3f [dict get $tiles esr_ohm]] ohm at its\
            shortest gate, past [format %.3f [expr {$damping::most_channel * $resistance}]] ohm of the\
            [format %.3f $resistance] ohm that the branch needs"
    }
    lassign [rppd_bars $kit $rest [dict get $design rppd_wide_um]] bars length value

    # the branch as drawn, whose capacitance is whole tiles
    set drawn [expr {[damping::overshoot $lfeed $rfeed $bypass [expr {[dict get $tiles c_pf] * 1e-12}] \
        [expr {$value + [dict get $tiles esr_ohm]}] $step] * 1000.0}]
    dict set state sizes feed_resonance_mhz [expr {$resonance / 1e6}]
    dict set state sizes en_step_ma [expr {$step * 1000.0}]
    dict set state sizes damping_ratio $chosen
    dict set state sizes overshoot_mv $drawn
    set state [decap::record $state damp $tiles]
    dict set state sizes damp_r_ohm $value
    dict set state sizes damp_bars $bars
    dict set state sizes damp_w_um [dict get $design rppd_wide_um]
    dict set state sizes damp_l_um $length
    return $state
}

# rppd of width w (um) and length l: R = sheet l / (w + dw) + 2 head / w
proc step::rppd_value {kit width length} {
    set sheet [dict get $kit rppd sheet_ohm]
    set head [dict get $kit rppd head_ohm_um]
    set dw [dict get $kit rppd dw_um]
    return [expr {$sheet * $length / ($width + $dw) + 2.0 * $head / $width}]
}

proc step::rppd_length {kit width resistance} {
    set sheet [dict get $kit rppd sheet_ohm]
    set head [dict get $kit rppd head_ohm_um]
    set dw [dict get $kit rppd dw_um]
    set length [expr {($resistance - 2.0 * $head / $width) * ($width + $dw) / $sheet}]
    return [expr {round($length * 200.0) / 200.0}]
}

# Fewest equal bars in parallel whose length reaches the kit's least
proc step::rppd_bars {kit resistance width} {
    set least [dict get $kit rppd min_l_um]
    for {set bars 1} {$bars <= 1000} {incr bars} {
        set length [rppd_length $kit $width [expr {$resistance * $bars}]]
        if {$length >= $least} {
            return [list $bars [format %.3f $length] [expr {[rppd_value $kit $width $length] / $bars}]]
        }
    }
    error "no count of rppd bars of $width um gives $resistance ohm"
}
