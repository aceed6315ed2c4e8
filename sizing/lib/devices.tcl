# Step 4: m1 and m2 of one side. The fundamental drain current 2 Vpk |Y| sets the peak current
# through the class-AB conduction shape, and W is the larger of the width that carries that peak
# in saturation and the width whose stack on resistance drops no more than Vknee at it.
proc step::devices {state} {
    set design [dict get $state design]
    set table [dict get $state lv]
    set path [dict get $design path]
    set vdd [tables::corner $table tt vdd_v]
    set vknee [dict get $state sizes vknee_v]
    set vdrive [dict get $design vdrive_v]
    set ratio [dict get $design m2_w_ratio]

    # bias and conduction shape; m1 sits near half the supply under the cascode
    set jbias [expr {[dict get $design jbias_ua_per_um] / 1000.0}]
    set vbias [tables::vgs_for_id $table tt $jbias [expr {$vdd / 2.0}]]
    set terms [waveform::terms $table tt $vbias $vdrive [expr {$vdd / 2.0}]]
    set i1 [expr {2.0 * [dict get $state sizes vpk_v] * [dict get $state sizes y_drain_s] * 1000.0}]
    set ipk [expr {$i1 * [dict get $terms peak] / [dict get $terms a1]}]

    # stack on resistance, ohm um of m1 width
    set vgs1 [expr {$vbias + $vdrive}]
    set vgs2 [expr {$vdd - $vknee / 2.0}]
    set r1 [expr {0.05 / [tables::id $table tt $vgs1 0.05] * 1000.0}]
    set r2 [expr {0.05 / [tables::id $table tt $vgs2 0.05] * 1000.0}]
    set r_stack [expr {$r1 + $r2 / $ratio}]

    set w_sat [expr {$ipk / [dict get $terms peak]}]
    set w_knee [expr {$ipk / 1000.0 * $r_stack / $vknee}]
    set w_need [expr {max($w_sat, $w_knee)}]

    # fingers, an even count so that both ends of the row are source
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
    set nf [expr {2 * int(ceil($w_need / $wf1 / 2.0 - 1e-9))}]

    dict set state sizes vbias_v $vbias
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
        set terms [waveform::terms $table $corner $vbias [dict get $design vdrive_v] [expr {$vdd / 2.0}]]
        set a1 [dict get $terms a1]
        set voltage_limit [expr {2.0 * ($vdd - [dict get $state sizes vknee_v]) * [dict get $state sizes y_drain_s] * 1000.0}]
        set i1 [expr {min($voltage_limit, $width * $a1)}]
        dict set result $corner [dict create \
            vbias_v $vbias \
            i1_ma $i1 \
            idc_ma [expr {$i1 * [dict get $terms a0] / $a1}] \
            i2_ma [expr {$i1 * [dict get $terms a2] / $a1}] \
            iq_ma [expr {2 * [dict get $design units] * $width * $jbias}]]
    }
    dict set state corners $result
    return $state
}
