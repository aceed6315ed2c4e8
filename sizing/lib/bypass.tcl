# Step 7, first part: the unit's bypass. Both sides' drain currents meet at the centre tap, so its
# 2 fcarrier current is twice one side's second harmonic. The least MIM capacitance (bcs) must hold
# the ripple at the worst corner.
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
    set c_typ [expr {$c_least / [dict get $kit mim factor_bcs] * 1e15}]

    set side [dict get $design mim_unit_um]
    set area [expr {$side * $side}]
    if {$area > [dict get $kit mim max_area_um2] || $side < [dict get $kit mim min_side_um]} {
        error "$path: key 'mim_unit_um' = $side gives a MIM of $area um2, outside the kit's [dict get $kit mim min_side_um] um side and [dict get $kit mim max_area_um2] um2 area"
    }
    set c_unit [expr {$area * [dict get $kit mim area_ff_per_um2] + 4.0 * $side * [dict get $kit mim fringe_ff_per_um]}]
    set count [expr {int(ceil($c_typ / $c_unit - 1e-9))}]

    dict set state sizes i2_ct_ma $i2
    dict set state sizes bypass_count $count
    dict set state sizes bypass_w_um $side
    dict set state sizes bypass_l_um $side
    dict set state sizes bypass_c_pf [expr {$count * $c_unit / 1000.0}]
    dict set state sizes ripple_ct_mv [expr {$i2 / ($omega2 * $count * $c_unit * 1e-15 * [dict get $kit mim factor_bcs])}]
    return $state
}
