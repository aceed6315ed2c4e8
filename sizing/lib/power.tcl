# Step 2: unit drain power from the target and the combiner's best efficiency,
# x / (1 + sqrt(1 + x))^2 with x = k^2 Q1 Q2 for one winding pair.
proc step::power {state} {
    set design [dict get $state design]
    set k [dict get $design kcoup]
    set q [dict get $design qwind]
    set x [expr {$k * $k * $q * $q}]
    set eta [expr {$x / pow(1.0 + sqrt(1.0 + $x), 2)}]
    set psat_w [expr {pow(10.0, ([dict get $design psat_target_dbm] - 30.0) / 10.0)}]

    dict set state sizes eta_comb $eta
    dict set state sizes psat_w $psat_w
    dict set state sizes pu_w [expr {$psat_w / ([dict get $design units] * $eta)}]
    return $state
}
