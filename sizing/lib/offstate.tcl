# Step 6: the drain network as drawn. Ct, a MIM Cx and the shunt at X become whole cap_cmim
# plates, an NMOS Cx whole fingers, the switch whole fingers, and the string is solved again with
# them and with Cwire scaled to the device width. In the on state
# Con = Cdev + Cwire + Ct + Cx Cxnode / (Cx + Cxnode), Cxnode = Csh + Csw + Cxwire (+ an NMOS Cx's own).
# Once the fixed point has settled, the design stops when the drawn point misses a bound that the
# search could not hold.
namespace eval offstate {
    # slack that rounding to whole units may use up
    variable slack {
        gain_change {0.03 gain_change_target_db "the worst gain change over the Con spread"}
        power_factor {0.01 pf_min "the 4-on power factor, so the on-state capacitance exceeds what the tuning allows"}
        drain_load {0.02 z_tolerance "the 4-on drain load"}
        off_swing {0.03 off_swing_max_v "the off-drain swing"}
        x_swing {0.01 x_swing_max "the swing at X"}
        string_voltage {0.02 string_v_max "the string voltage"}
        branch_q {0.0 branch_q_min "the branch Q of Cx and the switch"}
        ratio {0.02 ratio_min "the 2-on efficiency ratio of the string"}
        mim {0.0 ripple_max_mv "the core's MIM inside the kit's recommended area (MIM.gR), beside the unit bypasses sized"}
    }
}

# Capacitance of the largest MIM unit (F)
proc offstate::largest {kit side_um} {
    set area [dict get $kit mim area_ff_per_um2]
    set fringe [dict get $kit mim fringe_ff_per_um]
    return [expr {($area * $side_um * $side_um + 4.0 * $fringe * $side_um) * 1e-15}]
}

# Whole MIM units for a capacitance: as few as the largest unit allows, all of one square size.
proc offstate::mim_units {kit capacitance_f largest_um} {
    if {$capacitance_f <= 0.0} {
        return [dict create count 0 side_um 0.000 c_pf 0.0]
    }
    set area [dict get $kit mim area_ff_per_um2]
    set fringe [dict get $kit mim fringe_ff_per_um]
    set want [expr {$capacitance_f * 1e15}]
    set largest [expr {$area * $largest_um * $largest_um + 4.0 * $fringe * $largest_um}]
    set count [expr {max(1, int(ceil($want / $largest - 1e-9)))}]
    set each [expr {$want / $count}]
    set side [expr {(-4.0 * $fringe + sqrt(16.0 * $fringe * $fringe + 4.0 * $area * $each)) / (2.0 * $area)}]
    set side [expr {max([dict get $kit mim min_side_um], round($side * 200.0) / 200.0)}]
    set value [expr {$count * ($area * $side * $side + 4.0 * $fringe * $side)}]
    return [dict create count $count side_um [format %.3f $side] c_pf [expr {$value / 1000.0}]]
}

# Every bound the search scores, with what rounding may use up. Each bound the drawn point misses
# is named; a switch at its largest width is named as well, because then the width limit is
# what stopped the search.
# The MIM miss is the shortfall over the kit's area; mim, when given, holds the bypass and branch
# areas and the budget (um2), so the message can name them.
proc offstate::bounds {design misses {switch_w_um 0} {mim {}}} {
    variable slack
    set missed {}
    dict for {name miss} $misses {
        lassign [dict get $slack $name] allowed key words
        if {$miss <= $allowed + 1e-12} continue
        if {$name eq "mim"} {
            set text "$words for key '$key' = [dict get $design $key]"
            if {$mim ne {}} {
                dict with mim {}
                append text [format ": %.0f um2 of bypass and %.0f um2 of off-state branches, %.0f um2 past\
                    the %.0f um2" $bypass_um2 $branch_um2 [expr {$miss * $budget_um2}] $budget_um2]
            }
            lappend missed $text
        } else {
            lappend missed "$words within key '$key' = [dict get $design $key] ([format %.3g $miss] past it)"
        }
    }
    if {[llength $missed] == 0} {
        return
    }
    set message "[dict get $design path]: no drain network holds [join $missed {, nor }] at the drawn point"
    if {$switch_w_um >= 0.99 * [dict get $design sw_w_max_um]} {
        append message ", with the switch at its largest, key 'sw_w_max_um' = [dict get $design sw_w_max_um]"
    }
    error $message
}

proc step::offstate {state} {
    set design [dict get $state design]
    set path [dict get $design path]
    set kit [dict get $state kit]
    set search [dict get $state search]
    set setup [dict get $search setup]
    set point [dict get $search point]
    set largest [dict get $design mim_unit_um]
    set model [dict get $setup cx_model]

    # drawn units
    set drawn [dict create]
    dict set drawn ct [offstate::mim_units $kit [dict get $point ct] $largest]
    if {$model eq {}} {
        dict set drawn cx [offstate::mim_units $kit [dict get $point cx] $largest]
        set cx_drawn [expr {[dict get $drawn cx c_pf] * 1e-12}]
    } else {
        set finger [dict get $design decap_wf_um]
        lassign [cxcap::fingers $model [dict get $point cx] $finger [dict get $design cx_row_fingers]] cx_fingers cx_rows
        set cx_drawn [expr {$cx_fingers * $finger * [dict get $model c_on]}]
    }
    set drain [search::drain $setup $point]
    dict set drawn csh [offstate::mim_units $kit [dict get $drain csh] $largest]
    set finger [dict get $design sw_finger_w_um]
    lassign [dict get $state switch wf_range_um] low high
    if {$finger < $low || $finger > $high} {
        error "$path: key 'sw_finger_w_um' = $finger um is outside the switch model's range $low to $high um"
    }
    set fingers [geometry::switch_fingers [expr {int(ceil([dict get $point wsw] / $finger - 1e-9))}]]

    # the point as drawn, solved again
    set realised $point
    dict set realised ct [expr {[dict get $drawn ct c_pf] * 1e-12}]
    dict set realised cx $cx_drawn
    dict set realised wsw [expr {$fingers * $finger}]
    set csh [expr {[dict get $drawn csh c_pf] * 1e-12}]
    lassign [search::score [dict replace $setup shunt_f $csh] $realised] - figures
    if {$figures eq {}} {
        error "$path: no drain network of the search has a series capacitance that flattens the gain\
            change from 4 on to 2 on; the fixed on-state capacitance (keys 'cdrain_on_ff_per_um' and\
            'cwire_ff') is the first thing to check against what the tuning allows"
    }

    set drain [dict get $figures drain]
    set w [expr {2.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set x_node [expr {[dict get $drain csh] + [dict get $drain coff] + [dict get $drain cxb_on]}]
    set branch [expr {[dict get $drain cx_on] * $x_node / ([dict get $drain cx_on] + $x_node)}]
    set con [expr {[dict get $drain cfix_on] + [dict get $drain cgb_on] + [dict get $drain ct] + $branch}]
    set resonant [expr {2.0 / ($w * $w * [dict get $point l1])}]

    dict set state search point $realised
    dict set state search figures $figures
    dict set state search setup [dict replace $setup shunt_f $csh]
    set sizes [dict get $state sizes]
    foreach key {cx_count cx_side_um cx_nf cx_rows cx_wf_um cx_l_um cx_w_um} {
        dict unset sizes $key
    }
    dict set sizes cx_device [dict get $design cx_device]
    dict set sizes ct_count [dict get $drawn ct count]
    dict set sizes ct_side_um [dict get $drawn ct side_um]
    if {$model eq {}} {
        dict set sizes cx_count [dict get $drawn cx count]
        dict set sizes cx_side_um [dict get $drawn cx side_um]
    } else {
        dict set sizes cx_nf $cx_fingers
        dict set sizes cx_rows $cx_rows
        dict set sizes cx_wf_um [dict get $design decap_wf_um]
        dict set sizes cx_l_um [dict get $model l_um]
        dict set sizes cx_w_um [expr {$cx_fingers * [dict get $design decap_wf_um]}]
    }
    dict set sizes csh_count [dict get $drawn csh count]
    dict set sizes csh_side_um [dict get $drawn csh side_um]
    dict set sizes ct_pf [dict get $drawn ct c_pf]
    dict set sizes cx_pf [expr {[dict get $drain cx_on] * 1e12}]
    dict set sizes cx_off_pf [expr {[dict get $drain cx_off] * 1e12}]
    dict set sizes rcx_on_ohm [dict get $drain rcx_on]
    dict set sizes rcx_off_ohm [dict get $drain rcx_off]
    dict set sizes cxb_pf [expr {[dict get $drain cxb_on] * 1e12}]
    dict set sizes csh_pf [dict get $drawn csh c_pf]
    dict set sizes sw_nf $fingers
    dict set sizes sw_wf_um $finger
    dict set sizes sw_w_um [expr {$fingers * $finger}]
    dict set sizes sw_l_um [dict get $state switch l_um]
    dict set sizes ron_sw_ohm [dict get $drain ron]
    set wiring [expr {[dict get $setup x_wire] * [dict get $realised wsw]}]
    dict set sizes coff_sw_pf [expr {([dict get $drain coff] - $wiring) * 1e12}]
    dict set sizes xwire_pf [expr {$wiring * 1e12}]
    dict set sizes branch_q [dict get $figures branch_q]
    dict set sizes branch_mim_um2 [dict get $figures branch_mim_um2]
    dict set sizes con_pf [expr {$con * 1e12}]
    dict set sizes con_resonant_pf [expr {$resonant * 1e12}]
    dict set sizes cs_pf [expr {1e12 / ($w * [dict get $figures xc])}]
    dict set state sizes $sizes
    return $state
}
