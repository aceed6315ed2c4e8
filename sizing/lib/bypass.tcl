# Step 7, first part: the unit's bypass, a cap_cmim array from the centre tap to the common source.
# Both sides' drain currents meet at the centre tap, so its 2 fcarrier current is twice one side's
# second harmonic. The array at its least corner, with the series resistance of its plates, must
# hold the ripple at the worst corner on its own. NMOS tiles of bypass_bulk_pf may sit beside it as
# bulk decoupling; they are not counted against the ripple.
proc step::bypass {state} {
    set design [dict get $state design]
    set kit [dict get $state kit]
    set pi [expr {acos(-1)}]

    set i2 0.0
    dict for {corner figures} [dict get $state corners] {
        set i2 [expr {max($i2, 2.0 * [dict get $figures i2_ma])}]
    }
    set omega2 [expr {2.0 * $pi * 2.0 * [dict get $design fcarrier_hz]}]
    set plates [bypass::plates $kit $i2 $omega2 [dict get $design ripple_max_mv] [dict get $design mim_unit_um]]

    dict set state sizes i2_ct_ma $i2
    dict set state sizes bypass_mim_count [dict get $plates count]
    dict set state sizes bypass_mim_side_um [dict get $plates side_um]
    dict set state sizes bypass_mim_pf [dict get $plates c_pf]
    dict set state sizes bypass_mim_esr_ohm [dict get $plates esr_ohm]
    dict set state sizes bypass_mim_um2 [expr {[dict get $design units] * [dict get $plates count]
        * pow([dict get $plates side_um], 2)}]
    dict set state sizes ripple_ct_mv [dict get $plates ripple_mv]

    set sizes [dict get $state sizes]
    foreach key {tiles rows fingers wf_um gate_l_um c_pf esr_ohm} {
        dict unset sizes bypass_$key
    }
    dict set state sizes $sizes
    if {[dict get $design bypass_bulk_pf] > 0} {
        set tiles [decap::tiles $kit $design bulk [expr {[dict get $design bypass_bulk_pf] * 1e-12}] 0 \
            [dict get $design bypass_gate_l_um] [dict get $design bypass_fingers]]
        set state [decap::record $state bypass $tiles]
    }
    return $state
}

namespace eval bypass {}

# Fewest whole plates of the largest side, all of one size, whose impedance at omega (rad/s) at
# the least MIM corner, with their series resistance, holds i2_ma to ripple_mv
proc bypass::plates {kit i2_ma omega ripple_mv largest_um} {
    set area [dict get $kit mim area_ff_per_um2]
    set fringe [dict get $kit mim fringe_ff_per_um]
    set least [expr {min([dict get $kit mim factor_bcs], [dict get $kit mim factor_wcs])}]
    set series [dict get $kit mim series_ohm]
    set reach [expr {$ripple_mv / $i2_ma}]
    if {$series >= $reach} {
        error "bypass: one plate's $series ohm alone is past the $reach ohm that the ripple allows"
    }
    set plate [expr {($area * $largest_um * $largest_um + 4.0 * $fringe * $largest_um) * 1e-15}]
    for {set count 1} {$count <= 100000} {incr count} {
        set c [expr {$count * $plate * $least}]
        set impedance [expr {hypot($series / $count, 1.0 / ($omega * $c))}]
        if {$impedance <= $reach} break
    }
    set units [offstate::mim_units $kit [expr {$count * $plate}] $largest_um]
    set c [expr {[dict get $units c_pf] * 1e-12 * $least}]
    set impedance [expr {hypot($series / $count, 1.0 / ($omega * $c))}]
    return [dict create count [dict get $units count] side_um [dict get $units side_um] \
        c_pf [dict get $units c_pf] esr_ohm [expr {$series / $count}] ripple_mv [expr {$i2_ma * $impedance}]]
}
