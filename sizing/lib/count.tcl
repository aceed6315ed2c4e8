# Step 9, device count: what Magic extracts from the drawn core, one device a finger and one a MIM
# plate or rppd bar. The extracted transients' run time follows it.
namespace eval count {}

proc count::tiles {sizes prefix} {
    if {![dict exists $sizes ${prefix}_tiles]} {
        return 0
    }
    return [expr {[dict get $sizes ${prefix}_tiles] * [dict get $sizes ${prefix}_rows] * [dict get $sizes ${prefix}_fingers]}]
}

proc count::unit {sizes} {
    set stack [expr {4 * [dict get $sizes nf]}]
    set switch [expr {2 * [dict get $sizes sw_nf]}]
    if {[dict exists $sizes cx_nf]} {
        set cx [expr {2 * [dict get $sizes cx_nf]}]
    } else {
        set cx [expr {2 * [dict get $sizes cx_count]}]
    }
    set mims [expr {2 * ([dict get $sizes ct_count] + [dict get $sizes csh_count])}]
    if {[dict exists $sizes bypass_mim_count]} {
        incr mims [dict get $sizes bypass_mim_count]
    }
    set driver 4
    set divider 4
    return [expr {$stack + $switch + $cx + $mims + [tiles $sizes cg] + [tiles $sizes bypass] + $driver + $divider}]
}

proc count::core {sizes units} {
    set bias [expr {[dict get $sizes rep_nf] + 2}]
    return [expr {$units * [unit $sizes] + $bias + [tiles $sizes damp] + [dict get $sizes damp_bars]}]
}

proc step::device_count {state} {
    set sizes [dict get $state sizes]
    dict set state sizes devices_unit [count::unit $sizes]
    dict set state sizes devices_core [count::core $sizes [dict get $state design units]]
    return $state
}
