# Step 9, first part: DC current of every drain and supply strap at the highest-current corner,
# and the least contact, via and width counts that the kit's current densities allow. The
# predicted current is raised by strap_margin, because the conduction-shape estimate ignores the
# knee and the harmonic losses that a saturated stage really draws current for.
proc step::straps {state} {
    set units [dict get $state design units]
    set nf [dict get $state sizes nf]
    set side 0.0
    set corner_max {}
    dict for {corner figures} [dict get $state corners] {
        if {[dict get $figures idc_ma] > $side} {
            set side [dict get $figures idc_ma]
            set corner_max $corner
        }
    }
    set side [expr {$side * [dict get $state design strap_margin]}]
    set kit [dict get $state kit]
    set strips [expr {$nf / 2}]

    dict set state sizes strap_corner $corner_max
    dict set state sizes iq_ma [dict get $state corners tt iq_ma]
    dict set state sizes straps [dict create \
        drain [strap_counts $kit $side] \
        drain_strip [strap_counts $kit [expr {$side / $strips}]] \
        source [strap_counts $kit [expr {2.0 * $side}]] \
        source_strip [strap_counts $kit [expr {$side / $strips}]] \
        supply [strap_counts $kit [expr {2.0 * $side}]] \
        core_supply [strap_counts $kit [expr {2.0 * $units * $side}]]]
    return $state
}

proc step::strap_counts {kit current} {
    set limits [dict get $kit em]
    set counts [dict create i_ma [format %.2f $current]]
    dict set counts contacts [atleast $current [dict get $limits contact_ma]]
    foreach via {via1 via2 via3 via4} {
        dict set counts $via [atleast $current [dict get $limits via_ma]]
    }
    dict set counts topvia1 [atleast $current [dict get $limits topvia1_ma]]
    dict set counts topvia2 [atleast $current [dict get $limits topvia2_ma]]
    dict set counts metal1_um [width $current [dict get $limits metal1_ma_per_um]]
    foreach metal {metal2_um metal3_um metal4_um metal5_um} {
        dict set counts $metal [width $current [dict get $limits metal_ma_per_um]]
    }
    dict set counts topmetal1_um [width $current [dict get $limits topmetal1_ma_per_um]]
    dict set counts topmetal2_um [width $current [dict get $limits topmetal2_ma_per_um]]
    return $counts
}

# Whole cuts, at least one
proc step::atleast {current each} {
    return [expr {max(1, int(ceil($current / $each - 1e-9)))}]
}

# Width rounded up to the 10 nm grid
proc step::width {current density} {
    return [format %.2f [expr {ceil($current / $density * 100.0 - 1e-6) / 100.0}]]
}
