# Cx as a thin-oxide NMOS inversion capacitor: gate on the drain, diffusions on X, body on VSS.
# Figures are per um of gate width at the table's gate length. The kit's model is quasi-static, so
# the channel's own resistance, Rsq L / 12 W for fingers contacted on both sides, is added here.
namespace eval cxcap {
    variable points 32
}

# Mean of one figure over a sine of amplitude swing about bias, weighted as the fundamental
# charge weights it: 2 sin^2 over the period
proc cxcap::average {path cx corner state key bias swing} {
    variable points
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set index 0} {$index < $points} {incr index} {
        set theta [expr {2.0 * $pi * ($index + 0.5) / $points}]
        set figures [tables::cx_at $path $cx $corner $state [expr {$bias + $swing * cos($theta)}]]
        set sum [expr {$sum + 2.0 * pow(sin($theta), 2) * [dict get $figures $key]}]
    }
    return [expr {$sum / $points}]
}

# Per-um figures (F, S, ohm um) in both states at one corner. In the on state the gate sits at VDD
# over X at its bias and the gate-to-X voltage swings by the part of the drain swing that Cx drops;
# in the off state X is at VSS and the gate follows the off drain.
proc cxcap::model {lv corner vdd x_bias on_swing off_swing fcarrier} {
    set path [dict get $lv path]
    set cx [dict get $lv cx]
    set length [dict get $cx l_um]
    set omega [expr {2.0 * acos(-1) * $fcarrier}]
    set result [dict create l_um $length]
    foreach {state bias swing} [list on [expr {$vdd - $x_bias}] $on_swing off $vdd $off_swing] {
        set c [expr {[average $path $cx $corner $state c_ff_per_um $bias $swing] * 1e-15}]
        set g [expr {[average $path $cx $corner $state g_us_per_um $bias $swing] * 1e-6}]
        set rsq [average $path $cx $corner $state rsq_ohm $bias $swing]

        # the model's own loss as a series resistance, beside the channel's
        set series [expr {$rsq * $length / 12.0 + max(0.0, $g) / pow($omega * $c, 2)}]
        dict set result c_$state $c
        dict set result r_$state $series
        dict set result rsq_$state $rsq
        dict set result cgb_$state [expr {[average $path $cx $corner $state cgb_ff_per_um $bias $swing] * 1e-15}]
        dict set result cxb_$state [expr {[average $path $cx $corner $state cxb_ff_per_um $bias $swing] * 1e-15}]
    }
    return $result
}

# Whole fingers for an on-state capacitance, in rows of an even count
proc cxcap::fingers {model capacitance_f finger_um row} {
    set width [expr {$capacitance_f / [dict get $model c_on]}]
    set fingers [expr {int(ceil($width / $finger_um - 1e-9))}]
    set rows [expr {($fingers + $row - 1) / $row}]
    return [list [expr {$rows * $row}] $rows]
}

# Drain-network figures of a Cx of width um: capacitance, series resistance and the parts to the
# substrate, in both states
proc cxcap::network {model width} {
    set result [dict create]
    foreach state {on off} {
        dict set result cx_$state [expr {$width * [dict get $model c_$state]}]
        dict set result rcx_$state [expr {[dict get $model r_$state] / $width}]
        dict set result cgb_$state [expr {$width * [dict get $model cgb_$state]}]
        dict set result cxb_$state [expr {$width * [dict get $model cxb_$state]}]
    }
    return $result
}
