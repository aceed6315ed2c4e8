# Step 8: the bias replica, a diode-connected m1 of W / Nrep fed by IBIAS, so the transconductors
# carry jbias at every corner. Its gate feeds INP and INN through rppd bars of gate_feed_kohm.
# The replica sits at VDS = VGS and m1 under its cascode near VDD / 2, so m1 carries jbias times
# the table's current ratio between the two. The quiescent current is that on every m1, plus
# IBIAS itself and the X dividers.
proc step::bias {state} {
    set design [dict get $state design]
    set kit [dict get $state kit]
    set path [dict get $design path]
    set finger [dict get $state sizes m1_wf_um]
    set ibias [dict get $design ibias_ua]
    set jbias [dict get $design jbias_ua_per_um]

    # The replica's fingers are m1's, because the current density at a given bias moves with the
    # finger width, so IBIAS must fill whole ones.
    set width [expr {double($ibias) / $jbias}]
    set fingers [expr {max(1, round($width / $finger))}]
    if {abs($fingers * $finger / $width - 1.0) > 0.02} {
        error "$path: keys 'ibias_ua' and 'jbias_ua_per_um' give a replica of [format %.4g $width] um,\
            not a whole number of m1 fingers of $finger um"
    }
    set width [expr {$fingers * $finger}]
    set ratio [expr {[dict get $state sizes m1_w_um] / $width}]

    set table [dict get $state lv]
    set vdd [tables::corner $table tt vdd_v]
    set vgs [tables::vgs_for_id $table tt [expr {$ibias / $width / 1000.0}] 0.6]
    set vgs [tables::vgs_for_id $table tt [expr {$ibias / $width / 1000.0}] $vgs]
    set lift [expr {[tables::id $table tt $vgs [expr {$vdd / 2.0}]] / [tables::id $table tt $vgs $vgs]}]
    set sides [expr {2 * [dict get $design units]}]
    set dividers [expr {[dict get $design units] * $vdd / [dict get $design x_divider_kohm]}]
    set iq [expr {$sides * [dict get $state sizes m1_w_um] * $ibias / $width * $lift / 1000.0
        + $ibias / 1000.0 + $dividers}]

    set feed [expr {[dict get $design gate_feed_kohm] * 1000.0}]
    if {$feed < 5000.0} {
        error "$path: key 'gate_feed_kohm' = [dict get $design gate_feed_kohm] is under the 5 kohm that the bias feed needs"
    }
    set narrow [dict get $design rppd_narrow_um]
    set length [rppd_length $kit $narrow $feed]

    # X bias divider from EN, one a unit
    set fraction [expr {[dict get $state sizes x_bias_v] / [dict get $design vdd_v]}]
    set divider [expr {[dict get $design x_divider_kohm] * 1000.0}]
    set top [rppd_length $kit $narrow [expr {$divider * (1.0 - $fraction)}]]
    set bottom [rppd_length $kit $narrow [expr {$divider * $fraction}]]
    set feed_x [rppd_length $kit $narrow [expr {[dict get $design x_feed_kohm] * 1000.0}]]

    dict set state sizes rep_nf $fingers
    dict set state sizes rep_wf_um $finger
    dict set state sizes rep_w_um $width
    dict set state sizes rep_lift $lift
    dict set state sizes rep_ratio $ratio
    dict set state sizes ibias_ua $ibias
    dict set state sizes iq_pred_ma $iq
    dict set state sizes feed_w_um $narrow
    dict set state sizes feed_l_um $length
    dict set state sizes feed_r_ohm [rppd_value $kit $narrow $length]
    dict set state sizes xdiv_top_l_um $top
    dict set state sizes xdiv_bottom_l_um $bottom
    dict set state sizes xfeed_l_um $feed_x

    set omega [expr {2.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set cg [decap::tiles $kit $design cascode_gate [expr {[dict get $design cg_decouple_pf] * 1e-12}] $omega \
        [dict get $design bypass_gate_l_um] [dict get $design bypass_fingers]]
    set state [decap::record $state cg $cg]
    return $state
}
