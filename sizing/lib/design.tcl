namespace eval design {
    variable schema {
        kit word
        vdd_v positive
        rload_ohm positive
        units count
        fcarrier_hz positive
        jbias_ua_per_um positive
        vdrive_v positive
        rdrive_ohm nonnegative
        psat_target_dbm number
        kcoup fraction
        qwind positive
        knee_fraction fraction
        l_um positive
        finger_w_um positive
        m2_w_ratio positive
        ripple_max_mv positive
        mim_unit_um positive
        decap_wf_um positive
        decap_rows count
        bypass_gate_l_um positive
        bypass_fingers count
        damp_gate_l_um positive
        damp_fingers count
        strap_margin atleastone
        cwire_ff nonnegative
        cwire_width_um positive
        xwire_ff nonnegative
        xwire_width_um positive
        cwire_stack_ff nonnegative
        cwire_stack_width_um positive
        cdrain_on_ff_per_um positive
        cdrain_off_ff_per_um positive
        gdrain_on_us_per_um nonnegative
        gdrain_off_us_per_um nonnegative
        khalf fraction
        con_spread fraction
        gain_change_target_db positive
        pf_min fraction
        z_tolerance fraction
        off_swing_max_v positive
        stress_max_v positive
        x_swing_max fraction
        string_v_max positive
        branch_q_min positive
        ratio_min fraction
        ct_min_pf nonnegative
        switch_device switch
        cx_device capacitor
        cx_row_fingers even
        x_bias_v positive
        sw_finger_w_um positive
        sw_w_max_um positive
        cg_decouple_pf positive
        lfeed_nh positive
        rfeed_ohm nonnegative
        damping_ratio_max positive
        overshoot_max_mv positive
        rgate_max_ohm positive
        bypass_bulk_pf nonnegative
        ibias_ua positive
        gate_feed_kohm positive
        x_divider_kohm positive
        x_feed_kohm positive
        rppd_narrow_um positive
        rppd_wide_um positive
        inv_wn_um positive
        inv_wp_um positive
        cser_split flag
        bleed_kohm positive
        cblock_pf positive
    }
}

proc design::read {path} {
    variable schema
    set data [dictfile::read $path]

    dict for {key value} $data {
        if {![dict exists $schema $key]} {
            error "$path: key '$key' is not a design key"
        }
    }
    dict for {key kind} $schema {
        if {![dict exists $data $key]} {
            error "$path: key '$key' is missing"
        }
        check $path $key $kind [dict get $data $key]
    }
    dict set data path $path
    return $data
}

proc design::check {path key kind value} {
    if {$kind eq "switch"} {
        if {$value ni {sg13_lv_nmos sg13_hv_nmos}} {
            error "$path: key '$key' = '$value' is neither sg13_lv_nmos nor sg13_hv_nmos"
        }
        return
    }
    if {$kind eq "capacitor"} {
        if {$value ni {cap_cmim sg13_lv_nmos}} {
            error "$path: key '$key' = '$value' is neither cap_cmim nor sg13_lv_nmos"
        }
        return
    }
    if {$kind eq "word"} {
        if {![regexp {^[A-Za-z0-9_.-]+$} $value]} {
            error "$path: key '$key' is not a name: '$value'"
        }
        return
    }
    if {![string is double -strict $value]} {
        error "$path: key '$key' is not a number: '$value'"
    }
    switch -- $kind {
        positive {set good [expr {$value > 0}]}
        nonnegative {set good [expr {$value >= 0}]}
        fraction {set good [expr {$value > 0 && $value < 1}]}
        atleastone {set good [expr {$value >= 1}]}
        count {set good [expr {[string is integer -strict $value] && $value > 0}]}
        even {set good [expr {[string is integer -strict $value] && $value > 0 && $value % 2 == 0}]}
        flag {set good [expr {$value eq "0" || $value eq "1"}]}
        number {set good 1}
    }
    if {!$good} {
        error "$path: key '$key' = $value is not $kind"
    }
}
