# Step 5: L1, L2 and the series capacitance from the full solve of the string, searched together
# with the drain network (Ct, Cx, switch width) that step 6 then draws. Each candidate takes the
# series reactance from the flat-gain root with the lower string voltage, and the design kept is
# the one with the highest 4-on drain-to-load efficiency whose worst gain change over the Con
# spread, power factor, off-drain swing, X swing, string voltage, branch Q and drain load hold.
namespace eval search {
    # log-spaced grid, then evolution from its best distinct points
    variable grid {
        l1  {0.6e-9 3.0e-9 7}
        l2  {1.0e-9 6.0e-9 7}
        cx  {5e-12 40e-12 5}
        wsw {500 8000 4}
        ct  {0.05e-12 2.0e-12 3}
    }
    variable bounds {
        l1  {0.3e-9 6e-9}
        l2  {0.5e-9 10e-9}
        cx  {1e-12 80e-12}
        wsw {100 30000}
        ct  {0.0 10e-12}
    }
    variable names {l1 l2 cx wsw ct}
}

proc search::logspace {low high count} {
    if {$count == 1} {
        return [list $low]
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * pow($high / $low, double($index) / ($count - 1))}]
    }
    return $values
}

# Drain network of one candidate. X carries the switch's off capacitance and the wiring of the
# drawn branch, both per um of switch; the shunt at X is what the X swing rule leaves over them,
# until step 6 fixes it as drawn (shunt_f).
# Cx is either whole MIM units with their series resistance, or an NMOS capacitor whose width
# holds cx in the on state, with its channel resistance, its off-state capacitance and its
# capacitance to the substrate at X (cxb) and at the drain (cgb).
proc search::drain {setup point} {
    dict with setup {}
    dict with point {}
    set coff [expr {($switch_coff + $x_wire) * $wsw}]
    if {$cx_model eq {}} {
        set units [expr {max(1, int(ceil($cx / $mim_largest_f - 1e-9)))}]
        set parts [dict create cx_on $cx cx_off $cx rcx_on [expr {$mim_series_ohm / $units}] \
            rcx_off [expr {$mim_series_ohm / $units}] cgb_on 0.0 cgb_off 0.0 cxb_on 0.0 cxb_off 0.0]
    } else {
        set parts [cxcap::network $cx_model [expr {$cx / [dict get $cx_model c_on]}]]
    }
    if {[info exists shunt_f]} {
        set csh $shunt_f
    } else {
        set csh [expr {max(0.0, $cx * (1.0 / $x_swing_max - 1.0) - $coff - [dict get $parts cxb_on])}]
    }
    return [dict merge [dict create cfix_on $cfix_on cfix_off $cfix_off gfix_on $gfix_on gfix_off $gfix_off \
        ct $ct cx $cx csh $csh coff $coff goff [expr {$switch_goff * $wsw}] ron [expr {$switch_ron / $wsw}] \
        rcsh [expr {$mim_series_ohm / max(1, int(ceil($csh / $mim_largest_f - 1e-9)))}] rx $x_feed_ohm] $parts]
}

# MIM of the off-state branches of the core as drawn (um2): Ct, the shunt and a MIM Cx on both
# sides of every unit, each as whole square plates
proc search::branch_mim {setup drain} {
    set area 0.0
    set parts [list [dict get $drain ct] [dict get $drain csh]]
    if {[dict get $setup cx_model] eq {}} {
        lappend parts [dict get $drain cx]
    }
    foreach capacitance $parts {
        set plates [offstate::mim_units [dict get $setup kit] $capacitance [dict get $setup mim_unit_um]]
        set area [expr {$area + [dict get $plates count] * pow([dict get $plates side_um], 2)}]
    }
    return [expr {2.0 * [dict get $setup units] * $area}]
}

# Root, figures and the penalised score of one candidate
proc search::score {setup point} {
    dict with setup {}
    set drain [drain $setup $point]
    set net [dict merge $network [dict filter $point key l1 l2]]
    set pair [combiner::windings $net]
    set w [dict get $pair w]
    set on [combiner::thevenin $pair [combiner::drain_admittance $w $drain 1 1.0]]
    set off [combiner::thevenin $pair [combiner::drain_admittance $w $drain 0 1.0]]
    set roots [combiner::series_roots [dict get $network rload] $on $off]
    if {[llength $roots] == 0} {
        return [list 1e9 {}]
    }

    # the root with the lower string voltage at 4 on
    set best {}
    foreach xc $roots {
        set four [combiner::state $pair [dict get $network rload] $on $off 4 $xc]
        set drive [expr {2.0 * $vpk / [cx::abs [dict get $four v_on]]}]
        set voltage [expr {[cx::abs [dict get $four is]] * $drive * $xc}]
        if {$best eq {} || $voltage < [lindex $best 1]} {
            set best [list $xc $voltage]
        }
    }
    set figures [combiner::figures $net $drain [lindex $best 0] $vpk $spread]
    set four [dict get $figures state 4]
    set two [dict get $figures state 2]
    set branch_q [expr {1.0 / ($w * [dict get $drain cx_off] * ([dict get $drain ron] + [dict get $drain rcx_off]))}]
    set ratio [expr {[dict get $two eta] * [dict get $two power_factor]
        / ([dict get $four eta] * [dict get $four power_factor])}]
    set x_swing [expr {[dict get $drain cx] / ([dict get $drain cx] + [dict get $drain csh] + [dict get $drain coff]
        + [dict get $drain cxb_on])}]
    set mim [branch_mim $setup $drain]

    # The on drains of the 2-on state swing close to VDD, not Vpk, so the off drain is judged there
    set misses [dict create \
        gain_change [expr {max(0.0, [dict get $figures gain_change_worst_db] - $gain_change_target)}] \
        power_factor [expr {max(0.0, $pf_min - [dict get $four power_factor])}] \
        drain_load [expr {max(0.0, abs([dict get $four z_drain] / $z_target - 1.0) - $z_tolerance)}] \
        off_swing [expr {max(0.0, [dict get $two off_swing_v] * $vdd / $vpk - $off_swing_max) / $off_swing_max}] \
        x_swing [expr {max(0.0, $x_swing - $x_swing_max)}] \
        string_voltage [expr {max(0.0, [dict get $four string_v] - $string_v_max) / $string_v_max}] \
        branch_q [expr {max(0.0, $branch_q_min - $branch_q) / $branch_q_min}] \
        ratio [expr {max(0.0, $ratio_min - $ratio)}] \
        mim [expr {max(0.0, $mim - $mim_left_um2) / $mim_budget_um2}]]
    set penalty 0.0
    dict for {name miss} $misses {
        set penalty [expr {$penalty + $miss}]
    }
    set efficiency [expr {[dict get $four eta] * [dict get $four power_factor]}]
    dict set figures drain $drain
    dict set figures branch_q $branch_q
    dict set figures ratio_2on $ratio
    dict set figures x_swing $x_swing
    dict set figures branch_mim_um2 $mim
    dict set figures misses $misses
    dict set figures efficiency $efficiency
    return [list [expr {100.0 * $penalty - $efficiency}] $figures]
}

# Evolution in the logarithm of every variable, from a fixed seed so that a run repeats. Each
# generation keeps the best ten and draws forty children around them, with a step that shrinks
# by 7 % a generation. Steps that move all variables at once get past the corners where two
# bounds meet, which single-variable steps can't.
proc search::evolve {setup population} {
    variable names
    variable bounds
    expr {srand(7)}
    set sigma 0.3
    for {set generation 0} {$generation < 45} {incr generation} {
        set parents [lrange [lsort -real -index 0 $population] 0 9]
        set population $parents
        for {set child 0} {$child < 40} {incr child} {
            set point [lindex $parents [expr {int(rand() * [llength $parents])}] 1]
            foreach name $names {
                set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
                set value [dict get $point $name]
                lassign [dict get $bounds $name] low high
                if {$name eq "ct"} {
                    set low [dict get $setup ct_min]
                    set value [expr {$value + $sigma * $gauss * 1e-12}]
                } else {
                    set value [expr {$value * exp($sigma * $gauss)}]
                }
                if {$name eq "wsw"} {
                    set high [dict get $setup wsw_max]
                }
                dict set point $name [expr {min(max($value, $low), $high)}]
            }
            lappend population [list [lindex [score $setup $point] 0] $point]
        }
        set sigma [expr {$sigma * 0.93}]
    }
    return [lindex [lsort -real -index 0 $population] 0]
}

# Two points are near when no variable differs by more than a factor of 1.5
proc search::near {a b} {
    dict for {name value} $a {
        set other [dict get $b $name]
        if {$name eq "ct"} continue
        if {max($value, $other) > 1.5 * min($value, $other)} {
            return 0
        }
    }
    return 1
}

proc search::run {setup {start {}}} {
    variable grid
    set axes {}
    dict for {name range} $grid {
        dict set axes $name [logspace {*}$range]
    }
    dict set axes ct [lmap value [dict get $axes ct] {expr {max($value, [dict get $setup ct_min])}}]
    dict set axes wsw [lmap value [dict get $axes wsw] {expr {min($value, [dict get $setup wsw_max])}}]
    set scored {}
    foreach l1 [dict get $axes l1] {
        foreach l2 [dict get $axes l2] {
            foreach cx [dict get $axes cx] {
                foreach wsw [dict get $axes wsw] {
                    foreach ct [dict get $axes ct] {
                        set point [dict create l1 $l1 l2 $l2 cx $cx wsw $wsw ct $ct]
                        lappend scored [list [lindex [score $setup $point] 0] $point]
                    }
                }
            }
        }
    }
    set scored [lsort -real -index 0 $scored]

    set starts {}
    if {$start ne {}} {
        lappend starts [list [lindex [score $setup $start] 0] $start]
    }
    foreach candidate $scored {
        set far 1
        foreach chosen $starts {
            if {[near [lindex $candidate 1] [lindex $chosen 1]]} {
                set far 0
                break
            }
        }
        if {$far} {
            lappend starts $candidate
        }
        if {[llength $starts] == 10} break
    }
    set point [lindex [evolve $setup $starts] 1]
    return [list $point [lindex [score $setup $point] 1]]
}

# The NMOS Cx at tt, on its on-state swing with the X divider at its bound and on the off drain's
# largest swing; none for a MIM Cx
proc step::cx_model {state} {
    set design [dict get $state design]
    if {[dict get $design cx_device] ne "sg13_lv_nmos"} {
        return {}
    }
    set lv [dict get $state lv]
    set vpk [dict get $state sizes vpk_v]
    set table_bias [dict get $lv cx vx_on_v]
    if {abs([dict get $state sizes x_bias_v] - $table_bias) > 0.01} {
        error "[dict get $design path]: key 'x_bias_v' = [dict get $state sizes x_bias_v] V differs from the\
            $table_bias V at which [dict get $lv path] characterises the NMOS Cx"
    }
    return [cxcap::model $lv tt [tables::corner $lv tt vdd_v] [dict get $state sizes x_bias_v] \
        [expr {$vpk * (1.0 - [dict get $design x_swing_max])}] [dict get $design off_swing_max_v] \
        [dict get $design fcarrier_hz]]
}

# MIM left for the off-state branches once the unit bypasses of the last pass are drawn. A study
# may lift the bound (mim_bound 0) to see what a design needs.
proc step::mim_left {state} {
    set budget [dict get $state kit mim gr_max_um2]
    if {[dict exists $state mim_bound] && ![dict get $state mim_bound]} {
        return 1e12
    }
    set bypass 0.0
    if {[dict exists $state sizes bypass_mim_um2]} {
        set bypass [dict get $state sizes bypass_mim_um2]
    }
    return [expr {$budget - $bypass}]
}

proc step::string_solve {state} {
    set design [dict get $state design]
    set sizes [dict get $state sizes]
    set width [dict get $sizes m2_w_um]
    set switch [dict get $state switch]
    set x_bias [dict get $sizes x_bias_v]
    set off [tables::switch_off [dict get $switch path] $switch tt $x_bias]
    set cwire [expr {[dict get $design cwire_ff] * $width / [dict get $design cwire_width_um]}]

    set setup [dict create \
        network [dict create fcarrier [dict get $design fcarrier_hz] qwind [dict get $design qwind] \
            kcoup [dict get $design kcoup] khalf [dict get $design khalf] rload [dict get $design rload_ohm]] \
        vpk [dict get $sizes vpk_v] \
        vdd [dict get $design vdd_v] \
        spread [dict get $design con_spread] \
        cfix_on [expr {([dict get $design cdrain_on_ff_per_um] * $width + $cwire) * 1e-15}] \
        cfix_off [expr {([dict get $design cdrain_off_ff_per_um] * $width + $cwire) * 1e-15}] \
        gfix_on [expr {[dict get $design gdrain_on_us_per_um] * $width * 1e-6}] \
        gfix_off [expr {[dict get $design gdrain_off_us_per_um] * $width * 1e-6}] \
        switch_ron [dict get $switch corners tt ron_rf_ohm_um] \
        switch_coff [expr {[dict get $off coff_ff_per_um] * 1e-15}] \
        x_wire [expr {[dict get $design xwire_ff] / [dict get $design xwire_width_um] * 1e-15}] \
        switch_goff [expr {[dict get $off goff_us_per_um] * 1e-6}] \
        z_target [dict get $sizes z_target_ohm] \
        z_tolerance [dict get $design z_tolerance] \
        gain_change_target [dict get $design gain_change_target_db] \
        pf_min [dict get $design pf_min] \
        off_swing_max [dict get $design off_swing_max_v] \
        x_swing_max [dict get $design x_swing_max] \
        string_v_max [dict get $design string_v_max] \
        branch_q_min [dict get $design branch_q_min] \
        ratio_min [dict get $design ratio_min] \
        ct_min [expr {[dict get $design ct_min_pf] * 1e-12}] \
        mim_largest_f [offstate::largest [dict get $state kit] [dict get $design mim_unit_um]] \
        mim_series_ohm [dict get $state kit mim series_ohm] \
        x_feed_ohm [expr {[dict get $design x_feed_kohm] * 1000.0}] \
        wsw_max [dict get $design sw_w_max_um] \
        cx_model [cx_model $state] \
        kit [dict get $state kit] \
        units [dict get $design units] \
        mim_unit_um [dict get $design mim_unit_um] \
        mim_budget_um2 [dict get $state kit mim gr_max_um2] \
        mim_left_um2 [mim_left $state]]

    set start {}
    if {[dict exists $state search point]} {
        set start [dict get $state search point]
    }
    lassign [search::run $setup $start] point figures
    dict set state search [dict create setup $setup point $point figures $figures]
    foreach {key value} [list l1_nh [expr {[dict get $point l1] * 1e9}] l2_nh [expr {[dict get $point l2] * 1e9}] \
            cwire_ff $cwire] {
        dict set state sizes $key $value
    }
    return $state
}
