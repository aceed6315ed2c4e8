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
        strap_margin atleastone
        cwire_ff nonnegative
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
        number {set good 1}
    }
    if {!$good} {
        error "$path: key '$key' = $value is not $kind"
    }
}
