# Step 9: what the benches should show. Each state's drive is the lesser of the current that
# takes an on drain to its full swing and the fundamental that the devices can carry at the
# corner, and the DC current follows from it by the conduction shape. Peak voltages use the
# on-state knee and the off-drain swing of the string solve.
proc step::predict {state} {
    set design [dict get $state design]
    set table [dict get $state lv]
    set sizes [dict get $state sizes]
    set figures [dict get $state search figures]
    set width [dict get $sizes m1_w_um]
    set units [dict get $design units]
    set fraction [dict get $design swing_fraction]
    set vpk_design [dict get $sizes vpk_v]
    set static [expr {[dict get $sizes ibias_ua] / 1000.0}]

    set result [dict create]
    foreach corner $tables::corner_names {
        set vdd [tables::corner $table $corner vdd_v]
        set vpk [expr {($vdd - [dict get $sizes vknee_v]) * $fraction}]
        set terms [waveform::terms $table $corner [dict get $state corners $corner vbias_v] \
            [dict get $design vdrive_v] [expr {$vdd / 2.0}]]
        set capability [expr {$width * [dict get $terms a1] / 1000.0}]
        set shape [expr {[dict get $terms a0] / [dict get $terms a1]}]
        set dividers [expr {$units * $vdd / ([dict get $design x_divider_kohm] * 1000.0)}]

        set line [dict create]
        foreach count {4 2} {
            set solved [dict get $figures state $count]
            set drive [expr {[dict get $solved drive_a] * $vpk / $vpk_design}]
            set current [expr {min($drive, $capability)}]
            set scale [expr {$current / [dict get $solved drive_a]}]
            set pout [expr {[dict get $solved pout_w] * $scale * $scale}]
            set idc [expr {2 * $count * $current * $shape + $static + $dividers}]
            set efficiency [expr {100.0 * $pout / ($vdd * $idc)}]
            dict set line pout_${count}on_dbm [expr {10.0 * log10($pout * 1000.0)}]
            dict set line de_${count}on_pct $efficiency
            dict set line idc_${count}on_ma [expr {$idc * 1000.0}]
            if {$count == 2} {
                set swing [expr {[dict get $solved off_swing_v] * $scale}]
                dict set line off_swing_v $swing
                dict set line vgd_peak_off_v [expr {$vdd + $swing}]
            }
        }
        dict set line de_ratio_2on [expr {[dict get $line de_2on_pct] / [dict get $line de_4on_pct]}]
        dict set line iq_ma [expr {[dict get $sizes iq_pred_ma] * [dict get $state corners $corner iq_ma]
            / [dict get $state corners tt iq_ma]}]
        dict set line vds_peak_v [expr {$vdd + [dict get $state corners $corner vbias_v] - [dict get $sizes vknee_v]}]
        dict set result $corner $line
    }

    lassign [dict get $figures gain_change_db] nominal low high
    set zth [dict get $figures zth_off]
    dict set state sizes predict $result
    dict set state sizes gain_change_db [expr {abs($nominal)}]
    dict set state sizes gain_change_low_db [expr {abs($low)}]
    dict set state sizes gain_change_high_db [expr {abs($high)}]
    dict set state sizes zth_off_re_ohm [lindex $zth 0]
    dict set state sizes zth_off_im_ohm [lindex $zth 1]
    dict set state sizes string_v [dict get $figures state 4 string_v]
    dict set state sizes eta_string [dict get $figures state 4 eta]
    dict set state sizes pf_4on [dict get $figures state 4 power_factor]
    dict set state sizes z_4on_ohm [dict get $figures state 4 z_drain]
    dict set state sizes z_2on_ohm [dict get $figures state 2 z_drain]
    return $state
}
