namespace eval combiner {
    variable units 4
}

# WINDING PAIR
# The primary is two halves of Lh coupled at khalf, so L1 = 2 Lh (1 + khalf), and each half
# couples to the secondary at kcoup. R1 = w L1 / Q sits half in each half, R2 = w L2 / Q.
proc combiner::windings {net} {
    dict with net {}
    set w [expr {2.0 * acos(-1) * $fcarrier}]
    set half [expr {$l1 / (2.0 * (1.0 + $khalf))}]
    set mutual [expr {2.0 * $kcoup * sqrt($half * $l2)}]
    return [dict create w $w \
        z1 [list [expr {$w * $l1 / $qwind}] [expr {$w * $l1}]] \
        z2 [list [expr {$w * $l2 / $qwind}] [expr {$w * $l2}]] \
        jwm [list 0.0 [expr {$w * $mutual}]] \
        k [expr {$mutual / sqrt($l1 * $l2)}]]
}

# DRAIN ADMITTANCE
# Differential admittance of one unit's drains. The drain dict holds single-ended values: the
# fixed capacitance (device and wiring) and the device's conductance in each state, Ct, Cx with
# its series resistance in each state (MIM units, or an NMOS capacitor's channel), what Cx adds
# to the substrate at the drain (cgb) and at X (cxb), the shunt at X with its own series
# resistance, the switch and the X feed resistor. A dict without the per-state Cx keys is a MIM
# Cx of series resistance rcx.
# The MIMs are multiplied by scale and the device and wiring by fixed_scale (the same unless
# given), which is how the Con spread is run. An NMOS Cx moves with the MIMs.
proc combiner::drain_admittance {w drain on scale {fixed_scale {}}} {
    if {![dict exists $drain cx_on]} {
        set drain [dict merge $drain [dict create cx_on [dict get $drain cx] cx_off [dict get $drain cx] \
            rcx_on [dict get $drain rcx] rcx_off [dict get $drain rcx] cgb_on 0.0 cgb_off 0.0 cxb_on 0.0 cxb_off 0.0]]
    }
    dict with drain {}
    if {$fixed_scale eq {}} {
        set fixed_scale $scale
    }
    set jw [expr {$w * $scale}]
    set jwf [expr {$w * $fixed_scale}]
    if {$on} {
        set fixed [list $gfix_on [expr {$jwf * ($cfix_on + $cgb_on) + $jw * $ct}]]
        set shunt {0.0 0.0}
        if {$csh > 0.0} {
            set shunt [cx::inv [cx::add [list $rcsh 0.0] [cx::inv [list 0.0 [expr {$jw * $csh}]]]]]
        }
        set x_node [cx::add $shunt [list [expr {$goff + 1.0 / $rx}] [expr {$jwf * ($coff + $cxb_on)}]]]
        set series [cx::add [list $rcx_on 0.0] [cx::inv [list 0.0 [expr {$jw * $cx_on}]]]]
    } else {
        set fixed [list $gfix_off [expr {$jwf * ($cfix_off + $cgb_off) + $jw * $ct}]]
        set x_node [list [expr {1.0 / $ron + 1.0 / $rx}] [expr {$jw * $csh + $jwf * $cxb_off}]]
        set series [cx::add [list $rcx_off 0.0] [cx::inv [list 0.0 [expr {$jw * $cx_off}]]]]
    }
    set branch [cx::inv [cx::add $series [cx::inv $x_node]]]
    return [cx::scale [cx::add $fixed $branch] 0.5]
}

# THEVENIN FORM AT THE SECONDARY
# For 1 A of differential drain current: Voc = jwM / (1 + Yd Z1) and
# Zth = Z2 + (wM)^2 Yd / (1 + Yd Z1).
proc combiner::thevenin {pair yd} {
    set z1 [dict get $pair z1]
    set jwm [dict get $pair jwm]
    set den [cx::add {1.0 0.0} [cx::mul $yd $z1]]
    set voc [cx::div $jwm $den]
    set reflected [cx::div [cx::mul [cx::mul $jwm $jwm] $yd] $den]
    return [dict create yd $yd den $den voc $voc zth [cx::sub [dict get $pair z2] $reflected]]
}

# One state of the string: count units on, the rest off, series reactance xc (ohm).
# Returns the load current and the drain voltages of an on and an off unit, all for 1 A.
proc combiner::state {pair rload on off count xc} {
    variable units
    set loop [list $rload [expr {-$xc}]]
    set loop [cx::add $loop [cx::scale [dict get $on zth] $count]]
    set loop [cx::add $loop [cx::scale [dict get $off zth] [expr {$units - $count}]]]
    set current [cx::div [cx::scale [dict get $on voc] $count] $loop]
    set induced [cx::mul [dict get $pair jwm] $current]
    set v_on [cx::div [cx::sub [dict get $pair z1] $induced] [dict get $on den]]
    set v_off [cx::div [cx::scale $induced -1.0] [dict get $off den]]
    return [dict create is $current v_on $v_on v_off $v_off loop $loop]
}

# SERIES CAPACITANCE
# Flat gain from 4 on to 2 on needs |A - jX| = 2 |B - jX| with A = RL + 4 Zth_on and
# B = RL + 2 Zth_on + 2 Zth_off, which is 3 X^2 + (2 Ai - 8 Bi) X + 4 |B|^2 - |A|^2 = 0.
# Returns the positive roots, or the least-change reactance when there is none.
proc combiner::series_roots {rload on off} {
    set zon [dict get $on zth]
    set zoff [dict get $off zth]
    set a [cx::add [list $rload 0.0] [cx::scale $zon 4.0]]
    set b [cx::add [cx::add [list $rload 0.0] [cx::scale $zon 2.0]] [cx::scale $zoff 2.0]]
    set linear [expr {2.0 * [cx::im $a] - 8.0 * [cx::im $b]}]
    set constant [expr {4.0 * pow([cx::abs $b], 2) - pow([cx::abs $a], 2)}]
    set discriminant [expr {$linear * $linear - 12.0 * $constant}]
    set roots {}
    if {$discriminant >= 0.0} {
        foreach sign {-1.0 1.0} {
            set root [expr {(-$linear + $sign * sqrt($discriminant)) / 6.0}]
            if {$root > 0.0} {
                lappend roots $root
            }
        }
    }
    if {[llength $roots] == 0} {
        set vertex [expr {-$linear / 6.0}]
        if {$vertex > 0.0} {
            lappend roots $vertex
        }
    }
    return $roots
}

# FIGURES OF ONE DESIGN
# vpk is the drain amplitude a side, so an on unit saturates at |V_on| = 2 vpk. The drive of
# each state is scaled to that, which is how Psat, the off drain and the string voltage follow.
proc combiner::figures {net drain xc vpk spread} {
    set pair [windings $net]
    set w [dict get $pair w]
    set rload [dict get $net rload]
    set result [dict create xc $xc]
    foreach scale [list 1.0 [expr {1.0 - $spread}] [expr {1.0 + $spread}]] {
        set on [thevenin $pair [drain_admittance $w $drain 1 $scale]]
        set off [thevenin $pair [drain_admittance $w $drain 0 $scale]]
        set four [state $pair $rload $on $off 4 $xc]
        set two [state $pair $rload $on $off 2 $xc]
        dict lappend result gain_change_db \
            [expr {20.0 * log10([cx::abs [dict get $four is]] / [cx::abs [dict get $two is]])}]
        if {$scale != 1.0} continue

        dict set result zth_on [dict get $on zth]
        dict set result zth_off [dict get $off zth]
        foreach count {4 3 2 1} {
            set solved [state $pair $rload $on $off $count $xc]
            set v_on [dict get $solved v_on]
            set drive [expr {2.0 * $vpk / [cx::abs $v_on]}]
            set load_current [expr {[cx::abs [dict get $solved is]] * $drive}]
            set pload [expr {0.5 * $load_current * $load_current * $rload}]
            set pdrain [expr {0.5 * $count * [cx::re $v_on] * $drive * $drive}]
            dict set result state $count [dict create \
                z_drain [cx::abs $v_on] \
                power_factor [expr {[cx::re $v_on] / [cx::abs $v_on]}] \
                eta [expr {$pload / $pdrain}] \
                drive_a $drive \
                pout_w $pload \
                off_swing_v [expr {$count < 4 ? 0.5 * [cx::abs [dict get $solved v_off]] * $drive : 0.0}] \
                string_v [expr {$load_current * $xc}]]
        }
    }
    set changes [dict get $result gain_change_db]
    dict set result gain_change_nominal_db [lindex $changes 0]
    dict set result gain_change_worst_db [tcl::mathfunc::max {*}[lmap value $changes {expr {abs($value)}}]]
    return $result
}
