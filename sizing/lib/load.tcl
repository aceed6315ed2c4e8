# Step 3: real part of the differential drain admittance, Pu = (2 Vpk)^2 G / 2
proc step::load {state} {
    set vpk [dict get $state sizes vpk_v]
    set pu [dict get $state sizes pu_w]
    set conductance [expr {$pu / (2.0 * $vpk * $vpk)}]
    dict set state sizes g_drain_s $conductance
    dict set state sizes r_drain_ohm [expr {1.0 / $conductance}]
    return $state
}
