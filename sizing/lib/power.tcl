# Step 2: unit drain power from the target and the combiner's efficiency. The first pass takes a
# winding pair's best, x / (1 + sqrt(1 + x))^2 with x = k^2 Q1 Q2; later passes take the 4-on
# efficiency of the string as solved in steps 5 and 6.
proc step::power {state} {
    set design [dict get $state design]
    set k [dict get $design kcoup]
    set q [dict get $design qwind]
    set x [expr {$k * $k * $q * $q}]
    set eta [expr {$x / pow(1.0 + sqrt(1.0 + $x), 2)}]
    dict set state sizes eta_pair $eta
    if {[dict exists $state search figures]} {
        set eta [dict get $state search figures state 4 eta]
    }
    set psat_w [expr {pow(10.0, ([dict get $design psat_target_dbm] - 30.0) / 10.0)}]

    dict set state sizes eta_comb $eta
    dict set state sizes psat_w $psat_w
    dict set state sizes pu_w [expr {$psat_w / ([dict get $design units] * $eta)}]
    return $state
}
