# Step 9: what the benches should show, in every state from 4 to 1 on. The drain amplitude of an
# on unit is where the fundamental of its saturated current, which the stack's knee clips at the
# drain trough, builds it across the drain load of the string solve, but no more than VDD less the
# knee. Output power scales from the solve with that current, the DC current and the second
# harmonic follow from the same waveform, and the off drains' swing scales with the load current.
proc step::predict {state} {
    set design [dict get $state design]
    set table [dict get $state lv]
    set sizes [dict get $state sizes]
    set figures [dict get $state search figures]
    set width [dict get $sizes m1_w_um]
    set units [dict get $design units]
    set static [expr {[dict get $sizes ibias_ua] / 1000.0}]

    set x_bias [dict get $sizes x_bias_v]
    set x_share [dict get $state search figures x_swing]

    set result [dict create]
    foreach corner $tables::corner_names {
        set vdd [tables::corner $table $corner vdd_v]
        set vbias [dict get $state corners $corner vbias_v]
        set vgate [dict get $state corners $corner vgate_v]
        set dividers [expr {$units * $vdd / ([dict get $design x_divider_kohm] * 1000.0)}]

        # The knee is the stack's on resistance times the peak current, so it scales from the
        # design point (Vknee at the fundamental i1_ma) with the corner's resistance and with the
        # current of the state, which is 2 vpk over the drain load.
        set r1 [expr {0.05 / [tables::id $table $corner [expr {$vbias + $vgate}] 0.05]}]
        set r2 [expr {0.05 / [tables::id $table $corner [expr {$vdd - [dict get $sizes vknee_v] / 2.0}] 0.05]}]
        set r_stack [expr {($r1 + $r2 / [dict get $design m2_w_ratio]) * 1000.0}]
        set knee_per_amp [expr {[dict get $sizes vknee_v] * $r_stack / [dict get $sizes r_stack_ohm_um]
            / ([dict get $sizes i1_ma] / 1000.0)}]

        set line [dict create vgate_v $vgate]
        foreach count {4 3 2 1} {
            set solved [dict get $figures state $count]
            set z [dict get $solved z_drain]
            set knee [expr {$vdd * 2.0 * $knee_per_amp / ($z + 2.0 * $knee_per_amp)}]
            set terms [waveform::saturated $table $corner $vbias $vgate $vdd $knee \
                $width [expr {$z / 2.0}]]
            set current [expr {min([dict get $terms a1] / 1000.0, 2.0 * [dict get $terms vpk] / [dict get $solved z_drain])}]
            set shape [expr {$current / ([dict get $terms a1] / 1000.0)}]
            set scale [expr {$current / [dict get $solved drive_a]}]
            set pout [expr {[dict get $solved pout_w] * $scale * $scale}]
            set idc [expr {2 * $count * [dict get $terms a0] / 1000.0 * $shape + $static + $dividers}]
            dict set line pout_${count}on_dbm [expr {10.0 * log10($pout * 1000.0)}]
            dict set line de_${count}on_pct [expr {100.0 * $pout / ($vdd * $idc)}]
            dict set line idc_${count}on_ma [expr {$idc * 1000.0}]
            dict set line vpk_${count}on_v [dict get $terms vpk]

            # Stress of every device. An on unit's cascode sees its drain's crest against its gate
            # at VDD, and against its junction, which rises to VDD less the bias gate voltage while
            # m1 is off. An off unit's cascode sees VDD and the off swing against a gate at VSS.
            # An on unit's switch sees the bias of X and X's share of the drain swing.
            set vpk [dict get $terms vpk]
            set vds [expr {$vpk + $vbias}]
            set vgd $vpk
            if {$count == 4} {
                dict set line i2_4on_ma [expr {2.0 * [dict get $terms a2] * $shape}]
            } else {
                set swing [expr {[dict get $solved off_swing_v] * $scale}]
                dict set line off_swing_${count}on_v $swing
                dict set line vgd_peak_off_${count}on_v [expr {$vdd + $swing}]
                set vds [expr {max($vds, $vdd + $swing)}]
                set vgd [expr {max($vgd, $vdd + $swing)}]
            }
            dict set line vds_peak_all_${count}on_v $vds
            dict set line vgd_peak_all_${count}on_v $vgd
            dict set line vsw_peak_${count}on_v [expr {$x_bias + $x_share * $vpk}]
        }
        dict set line de_ratio_2on [expr {[dict get $line de_2on_pct] / [dict get $line de_4on_pct]}]
        dict set line iq_ma [expr {[dict get $sizes iq_pred_ma] * [dict get $state corners $corner iq_ma]
            / [dict get $state corners tt iq_ma]}]
        dict set line vds_peak_v [expr {$vdd + $vbias - [dict get $sizes vknee_v]}]
        dict set result $corner $line
    }
    dict set state sizes predict $result

    # The midway series reactance, between the 4-on and 2-on loop reactances, is the rule that
    # leaves equal and opposite residues; its gain change is kept to show what the root avoids.
    set setup [dict get $state search setup]
    set drain [dict get $figures drain]
    set net [dict merge [dict get $setup network] [dict filter [dict get $state search point] key l1 l2]]
    set pair [combiner::windings $net]
    set w [dict get $pair w]
    set on [combiner::thevenin $pair [combiner::drain_admittance $w $drain 1 1.0]]
    set off [combiner::thevenin $pair [combiner::drain_admittance $w $drain 0 1.0]]
    set rload [dict get $net rload]
    set midway [expr {(4.0 * [cx::im [dict get $on zth]]
        + 2.0 * [cx::im [dict get $on zth]] + 2.0 * [cx::im [dict get $off zth]]) / 2.0}]
    set four [combiner::state $pair $rload $on $off 4 $midway]
    set two [combiner::state $pair $rload $on $off 2 $midway]
    set midway_change [expr {abs(20.0 * log10([cx::abs [dict get $four is]] / [cx::abs [dict get $two is]]))}]
    # The Con spread with the MIMs alone scaled, as a study on the schematic can run it
    set xc [dict get $figures xc]
    foreach {key scale} [list gain_change_mim_low_db [expr {1.0 - [dict get $setup spread]}] \
            gain_change_mim_high_db [expr {1.0 + [dict get $setup spread]}]] {
        set mim_on [combiner::thevenin $pair [combiner::drain_admittance $w $drain 1 $scale 1.0]]
        set mim_off [combiner::thevenin $pair [combiner::drain_admittance $w $drain 0 $scale 1.0]]
        set four [combiner::state $pair $rload $mim_on $mim_off 4 $xc]
        set two [combiner::state $pair $rload $mim_on $mim_off 2 $xc]
        dict set state sizes $key [expr {abs(20.0 * log10([cx::abs [dict get $four is]] / [cx::abs [dict get $two is]]))}]
    }

    dict set state sizes cs_midway_pf [expr {1e12 / ($w * $midway)}]
    dict set state sizes gain_change_midway_db $midway_change

    lassign [dict get $figures gain_change_db] nominal low high
    set zth [dict get $figures zth_off]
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

# Step 9, last part: the centre-tap ripple at 2 fcarrier. The 2 a2 of the 4-on state is common to
# both drains of a unit, and it divides between the drains' own capacitance to VSS (device, wiring,
# Ct and the branch, four times the drain admittance at 2 fcarrier) and the centre tap, where it
# meets the unit's bypass plates and a share of the damping branch (and of the bulk NMOS tiles where
# there are any). The primary halves, coupled at khalf, leave the common mode almost no inductance.
proc step::ripple {state} {
    set design [dict get $state design]
    set sizes [dict get $state sizes]
    set units [dict get $design units]
    set w2 [expr {4.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set centre [cx::inv [list [dict get $sizes bypass_mim_esr_ohm] \
        [expr {-1.0 / ($w2 * [dict get $sizes bypass_mim_pf] * 1e-12)}]]]
    if {[dict exists $sizes bypass_c_pf]} {
        set centre [cx::add $centre [cx::inv [list [dict get $sizes bypass_esr_ohm] \
            [expr {-1.0 / ($w2 * [dict get $sizes bypass_c_pf] * 1e-12)}]]]]
    }
    set damping [cx::inv [list [expr {[dict get $sizes damp_r_ohm] + [dict get $sizes damp_esr_ohm]}] \
        [expr {-1.0 / ($w2 * [dict get $sizes damp_c_pf] * 1e-12)}]]]
    set centre [cx::add $centre [cx::scale $damping [expr {1.0 / $units}]]]
    set drains [cx::scale [combiner::drain_admittance $w2 [dict get $state search figures drain] 1 1.0] 4.0]
    set share [cx::abs [cx::div [cx::inv $drains] [cx::add [cx::inv $centre] [cx::inv $drains]]]]
    dict set state sizes ripple_share $share
    dict for {corner line} [dict get $sizes predict] {
        dict set state sizes predict $corner ripple_ct_mv \
            [expr {[dict get $line i2_4on_ma] * $share / [cx::abs $centre]}]
    }
    dict set state sizes ripple_tt_mv [dict get $state sizes predict tt ripple_ct_mv]
    return $state
}

# Predicted device stress past the design's bound, one line a figure, state and corner
proc step::stress_past {predict bound} {
    set lines {}
    dict for {corner line} $predict {
        foreach count {4 3 2 1} {
            foreach figure {vds_peak_all vgd_peak_all vsw_peak} {
                set key ${figure}_${count}on_v
                if {![dict exists $line $key]} {
                    error "the prediction at $corner has no $key"
                }
                set value [dict get $line $key]
                if {$value > $bound} {
                    lappend lines [format "%s with %d on at %s: %.3f V, past stress_max_v = %g V" \
                        $figure $count $corner $value $bound]
                }
            }
        }
    }
    return $lines
}
