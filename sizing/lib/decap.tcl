# Thin-oxide NMOS decoupling drawn as tiles of rows of fingers, the gate on the upper terminal.
# A finger's channel is contacted on both sides, so its series resistance is Rsq L / (12 W).
namespace eval decap {}

# Typical and least capacitance (fF) and the largest series resistance (ohm) of one finger
proc decap::finger {kit width_um length_um} {
    set typical [expr {[dict get $kit moscap area_ff_per_um2] * $width_um * $length_um
        + [dict get $kit moscap edge_ff_per_um] * $width_um}]
    set least [expr {$typical * [dict get $kit moscap factor_least]}]
    set series [expr {[dict get $kit moscap channel_ohm_sq] * $length_um / (12.0 * $width_um)}]
    return [list $typical $least $series]
}

# Tiles whose impedance at omega (rad/s) at the least corner is no larger than that of the
# capacitance asked for (F); omega 0 asks for the capacitance alone. Every tile holds the same
# rows, at most decap_rows of them.
proc decap::tiles {kit design what capacitance_f omega length_um fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "$what: a decoupling row needs an even count of fingers, not $fingers"
    }
    if {$capacitance_f <= 0} {
        error "$what: no decoupling capacitance to size"
    }
    set width [dict get $design decap_wf_um]
    lassign [finger $kit $width $length_um] typical least series
    if {$omega > 0} {
        set reach [expr {hypot($series, 1e15 / ($omega * $least))}]
        set count [expr {int(ceil($reach * $omega * $capacitance_f - 1e-9))}]
    } else {
        set count [expr {int(ceil($capacitance_f * 1e15 / $least - 1e-9))}]
    }
    set rows [expr {($count + $fingers - 1) / $fingers}]
    set most [dict get $design decap_rows]
    set tiles [expr {($rows + $most - 1) / $most}]
    set per_tile [expr {($rows + $tiles - 1) / $tiles}]
    set total [expr {$tiles * $per_tile * $fingers}]
    return [dict create tiles $tiles rows $per_tile fingers $fingers wf_um $width gate_l_um $length_um \
        total $total c_pf [expr {$total * $typical / 1000.0}] least_pf [expr {$total * $least / 1000.0}] \
        esr_ohm [expr {$series / $total}]]
}

# Sizes under one prefix for the parameter file
proc decap::record {state prefix tiles} {
    foreach key {tiles rows fingers wf_um gate_l_um c_pf esr_ohm} {
        dict set state sizes ${prefix}_$key [dict get $tiles $key]
    }
    return $state
}

# The array as one device line: every finger in parallel, rows of fingers with a strip at each end
proc decap::line {name top bottom sizes prefix} {
    set fingers [expr {[dict get $sizes ${prefix}_tiles] * [dict get $sizes ${prefix}_rows] * [dict get $sizes ${prefix}_fingers]}]
    set rows [expr {[dict get $sizes ${prefix}_tiles] * [dict get $sizes ${prefix}_rows]}]
    return [corenet::mos $name $bottom $top $bottom VSS sg13_lv_nmos \
        [expr {$fingers * [dict get $sizes ${prefix}_wf_um]}] [dict get $sizes ${prefix}_gate_l_um] $fingers $rows]
}
