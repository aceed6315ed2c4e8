# The driver is a sine of vdrive behind rdrive and the DC block, and it drives the m1 gates of
# every unit on its side, so the gate swing is vdrive less the divider of that source with the
# gates' large-signal capacitance. The gate charge of m1 follows its gate and its drain, the
# junction under the cascode, which falls as the gate rises (Miller), so the charge is summed over
# one period of the stack with the drain at VDD - vpk cos(theta), and its fundamental over the gate
# swing gives the capacitance. The swing is solved with the capacitance it gives.
namespace eval drive {
    variable points 64
}

# Large-signal gate capacitance per um (fF) for a gate swing and a drain amplitude
proc drive::capacitance {table corner vbias swing vdd vpk} {
    variable points
    set swing [expr {max($swing, 0.001)}]
    set pi [expr {acos(-1)}]
    set floor [lindex [dict get $table vgs_v] 0]
    set top [lindex [dict get $table vgs_v] end]
    # The junction rises a little past the table's last VDS at the drain's crest, where the charge
    # hardly moves with it, so it is read there
    set highest [lindex [dict get $table vds_v] end]
    set gates {}
    set junctions {}
    for {set index 0} {$index <= $points} {incr index} {
        set theta [expr {2.0 * $pi * $index / $points}]
        set gate [expr {min(max($vbias + $swing * cos($theta), $floor), $top)}]
        lappend gates $gate
        lappend junctions [waveform::junction $table $corner $gate [expr {$vdd - $vpk * cos($theta)}] $vdd]
    }
    set charge 0.0
    set fundamental 0.0
    for {set index 0} {$index < $points} {incr index} {
        set next [expr {$index + 1}]
        set gate [expr {0.5 * ([lindex $gates $index] + [lindex $gates $next])}]
        set junction [expr {min(max(0.5 * ([lindex $junctions $index] + [lindex $junctions $next]), 0.0), $highest)}]
        set caps [tables::gate_caps $table $corner $gate $junction]
        set charge [expr {$charge + [dict get $caps cgg_ff_per_um] * ([lindex $gates $next] - [lindex $gates $index])
            - [dict get $caps cgd_ff_per_um] * ([lindex $junctions $next] - [lindex $junctions $index])}]
        set theta [expr {2.0 * $pi * $next / $points}]
        set fundamental [expr {$fundamental + $charge * cos($theta)}]
    }
    return [expr {2.0 * $fundamental / $points / $swing}]
}

# Gate amplitude (V) at one corner for gates of width_um in all on one side, with the drains at
# amplitude vpk
proc drive::amplitude {table corner vbias design width_um vpk} {
    set omega [expr {2.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set vdd [tables::corner $table $corner vdd_v]
    set vdrive [dict get $design vdrive_v]
    set source [list [dict get $design rdrive_ohm] [expr {-1.0 / ($omega * [dict get $design cblock_pf] * 1e-12)}]]
    set swing $vdrive
    for {set pass 0} {$pass < 8} {incr pass} {
        set capacitance [expr {[capacitance $table $corner $vbias $swing $vdd $vpk] * $width_um * 1e-15}]
        set gate [list 0.0 [expr {-1.0 / ($omega * $capacitance)}]]
        set swing [expr {$vdrive * [cx::abs $gate] / [cx::abs [cx::add $gate $source]]}]
    }
    return $swing
}

# Step 4: m1 and m2 of one side. The fundamental drain current 2 Vpk |Y| sets the peak current
# through the class-AB conduction shape, and W is the larger of the width that carries that peak
# in saturation and the width whose stack on resistance drops no more than Vknee at it.
proc step::devices {state} {
    set design [dict get $state design]
    set table [dict get $state lv]
    set path [dict get $design path]
    set vdd [tables::corner $table tt vdd_v]
    set vknee [dict get $state sizes vknee_v]
    set ratio [dict get $design m2_w_ratio]

    # bias and conduction shape; m1 sits near half the supply under the cascode
    set jbias [expr {[dict get $design jbias_ua_per_um] / 1000.0}]
    set vbias [tables::vgs_for_id $table tt $jbias [expr {$vdd / 2.0}]]
    set i1 [expr {2.0 * [dict get $state sizes vpk_v] * [dict get $state sizes y_drain_s] * 1000.0}]

    # finger widths, inside the model and wide enough for a contact
    set wf1 [dict get $design finger_w_um]
    set wf2 [expr {$wf1 * $ratio}]
    lassign [dict get $table wf_range_um] wf_min wf_max
    foreach {key value} [list finger_w_um $wf1 "finger_w_um * m2_w_ratio" $wf2] {
        if {$value < $wf_min || $value > $wf_max} {
            error "$path: key '$key' gives a finger width of $value um, outside the model's range $wf_min to $wf_max um"
        }
    }
    if {[catch {geometry::fingers $wf1 $wf2} message]} {
        error "$path: $message"
    }
    set l_table [dict get $table l_um]
    if {abs([dict get $design l_um] - $l_table) > 1e-9} {
        error "$path: key 'l_um' = [dict get $design l_um] differs from the table's $l_table um"
    }

    # The gate swing falls as the width grows, so width and swing are solved together
    set w_need [expr {[dict exists $state sizes m1_w_um] ? [dict get $state sizes m1_w_um] : 1000.0}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set vgate [drive::amplitude $table tt $vbias $design [expr {[dict get $design units] * $w_need}] \
            [dict get $state sizes vpk_v]]
        set terms [waveform::terms $table tt $vbias $vgate [expr {$vdd / 2.0}]]
        set ipk [expr {$i1 * [dict get $terms peak] / [dict get $terms a1]}]

        # stack on resistance, ohm um of m1 width
        set vgs1 [expr {$vbias + $vgate}]
        set vgs2 [expr {$vdd - $vknee / 2.0}]
        set r1 [expr {0.05 / [tables::id $table tt $vgs1 0.05] * 1000.0}]
        set r2 [expr {0.05 / [tables::id $table tt $vgs2 0.05] * 1000.0}]
        set r_stack [expr {$r1 + $r2 / $ratio}]

        set w_sat [expr {$ipk / [dict get $terms peak]}]
        set w_knee [expr {$ipk / 1000.0 * $r_stack / $vknee}]
        set w_need [expr {max($w_sat, $w_knee)}]
        if {$vgate < 0.5 * [dict get $design vdrive_v]} {
            error "$path: the gates of [format %.0f [expr {[dict get $design units] * $w_need}]] um a side swing\
                [format %.3f $vgate] V of key 'vdrive_v' = [dict get $design vdrive_v] V behind key 'rdrive_ohm' =\
                [dict get $design rdrive_ohm] ohm, so the drive cannot reach key 'psat_target_dbm' =\
                [dict get $design psat_target_dbm]"
        }
    }

    # fingers, an even count so that both ends of the row are source
    set nf [expr {2 * int(ceil($w_need / $wf1 / 2.0 - 1e-9))}]

    dict set state sizes vbias_v $vbias
    dict set state sizes vgate_v $vgate
    dict set state sizes i1_ma $i1
    dict set state sizes ipk_ma $ipk
    dict set state sizes r_stack_ohm_um $r_stack
    dict set state sizes w_sat_um $w_sat
    dict set state sizes w_knee_um $w_knee
    dict set state sizes nf $nf
    dict set state sizes m1_wf_um $wf1
    dict set state sizes m2_wf_um $wf2
    dict set state sizes m1_w_um [expr {$nf * $wf1}]
    dict set state sizes m2_w_um [expr {$nf * $wf2}]
    dict set state sizes l_um $l_table
    return $state
}

# DC and second-harmonic current of one side at every corner. The drain is voltage-limited where
# the stack can carry more than the load takes (2 (VDD - Vknee) |Y|), and current-limited where it
# can't, and both scale from the fundamental by the conduction shape. The replica holds the bias
# current density, so the gate bias follows each corner.
proc step::corner_currents {state} {
    set design [dict get $state design]
    set table [dict get $state lv]
    set width [dict get $state sizes m1_w_um]
    set jbias [expr {[dict get $design jbias_ua_per_um] / 1000.0}]
    set result {}
    foreach corner $tables::corner_names {
        set vdd [tables::corner $table $corner vdd_v]
        set vbias [tables::vgs_for_id $table $corner $jbias [expr {$vdd / 2.0}]]
        set vgate [drive::amplitude $table $corner $vbias $design [expr {[dict get $design units] * $width}] \
            [expr {$vdd - [dict get $state sizes vknee_v]}]]
        set terms [waveform::terms $table $corner $vbias $vgate [expr {$vdd / 2.0}]]
        set a1 [dict get $terms a1]
        set voltage_limit [expr {2.0 * ($vdd - [dict get $state sizes vknee_v]) * [dict get $state sizes y_drain_s] * 1000.0}]
        set i1 [expr {min($voltage_limit, $width * $a1)}]
        dict set result $corner [dict create \
            vbias_v $vbias \
            vgate_v $vgate \
            i1_ma $i1 \
            idc_ma [expr {$i1 * [dict get $terms a0] / $a1}] \
            i2_ma [expr {$i1 * [dict get $terms a2] / $a1}] \
            iq_ma [expr {2 * [dict get $design units] * $width * $jbias}]]
    }
    dict set state corners $result
    return $state
}
