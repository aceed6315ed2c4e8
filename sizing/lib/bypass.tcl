# Step 7, first part: the unit's bypass. Both sides' drain currents meet at the centre tap, so its
# 2 fcarrier current is twice one side's second harmonic. The NMOS bypass at its least corner, with
# its channel resistance, must hold the ripple at the worst corner.
proc step::bypass {state} {
    set design [dict get $state design]
    set kit [dict get $state kit]
    set path [dict get $design path]
    set pi [expr {acos(-1)}]

    set i2 0.0
    dict for {corner figures} [dict get $state corners] {
        set i2 [expr {max($i2, 2.0 * [dict get $figures i2_ma])}]
    }
    set omega2 [expr {2.0 * $pi * 2.0 * [dict get $design fcarrier_hz]}]
    set c_least [expr {$i2 / 1000.0 / ($omega2 * [dict get $design ripple_max_mv] / 1000.0)}]
    set tiles [decap::tiles $kit $design bypass $c_least $omega2 [dict get $design bypass_gate_l_um] \
        [dict get $design bypass_fingers]]
    set reach [expr {hypot([dict get $tiles esr_ohm], 1.0 / ($omega2 * [dict get $tiles least_pf] * 1e-12))}]

    dict set state sizes i2_ct_ma $i2
    set state [decap::record $state bypass $tiles]
    dict set state sizes ripple_ct_mv [expr {$i2 * $reach}]
    return $state
}
