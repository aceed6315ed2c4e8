# Step 3: real part of the differential drain admittance, Pu = (2 Vpk)^2 G / 2. Once the string is
# solved, its 4-on power factor sets |Y| = G / pf, and 1 / |Y| is the drain load that step 5 holds.
proc step::load {state} {
    set vpk [dict get $state sizes vpk_v]
    set pu [dict get $state sizes pu_w]
    set conductance [expr {$pu / (2.0 * $vpk * $vpk)}]
    set factor 1.0
    if {[dict exists $state search figures]} {
        set factor [dict get $state search figures state 4 power_factor]
    }
    dict set state sizes g_drain_s $conductance
    dict set state sizes r_drain_ohm [expr {1.0 / $conductance}]
    dict set state sizes y_drain_s [expr {$conductance / $factor}]
    dict set state sizes z_target_ohm [expr {$factor / $conductance}]
    return $state
}
