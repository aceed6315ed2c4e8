namespace eval waveform {
    variable points 256
}

# Peak, dc (a0), fundamental (a1) and second harmonic (a2) of samples taken evenly over one
# period, starting at theta = 0
proc waveform::fourier {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set sum0 0.0
    set sum1 0.0
    set cos2 0.0
    set sin2 0.0
    set index 0
    foreach current $samples {
        set theta [expr {2.0 * $pi * $index / $count}]
        set sum0 [expr {$sum0 + $current}]
        set sum1 [expr {$sum1 + $current * cos($theta)}]
        set cos2 [expr {$cos2 + $current * cos(2.0 * $theta)}]
        set sin2 [expr {$sin2 + $current * sin(2.0 * $theta)}]
        incr index
    }
    return [dict create \
        peak [tcl::mathfunc::max {*}$samples] \
        a0 [expr {$sum0 / $count}] \
        a1 [expr {2.0 * $sum1 / $count}] \
        a2 [expr {2.0 * hypot($cos2, $sin2) / $count}]]
}

# Fourier terms per um of one side's drain current for vgs = vbias + vdrive cos(theta), in mA/um
proc waveform::terms {table corner vbias vdrive vds} {
    variable points
    set pi [expr {acos(-1)}]
    set floor [lindex [dict get $table vgs_v] 0]
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        set vgs [expr {max($vbias + $vdrive * cos(2.0 * $pi * $index / $points), $floor)}]
        lappend samples [tables::id $table $corner $vgs $vds]
    }
    return [fourier $samples]
}

# Current density (mA/um) of one device with the drain below the table's first VDS taken as a
# linear channel, and above its last as saturated
proc waveform::device {table corner vgs vds} {
    set grid [dict get $table vds_v]
    set first [lindex $grid 0]
    set vgs [expr {min(max($vgs, [lindex [dict get $table vgs_v] 0]), [lindex [dict get $table vgs_v] end])}]
    if {$vds <= 0.0} {
        return 0.0
    }
    if {$vds < $first} {
        return [expr {[tables::id $table $corner $vgs $first] * $vds / $first}]
    }
    return [tables::id $table $corner $vgs [expr {min($vds, [lindex $grid end])}]]
}

# Stacked pair at drain voltage vd: m1 under vg, m2 with its gate at vdd; the junction settles
# where both carry the same current. Body effect on m2 is left out.
proc waveform::stack {table corner vg vd vdd} {
    return [device $table $corner $vg [junction $table $corner $vg $vd $vdd]]
}

proc waveform::junction {table corner vg vd vdd} {
    set low 0.0
    set high $vd
    for {set step 0} {$step < 18} {incr step} {
        set vj [expr {0.5 * ($low + $high)}]
        set lower [device $table $corner $vg $vj]
        set upper [device $table $corner [expr {$vdd - $vj}] [expr {$vd - $vj}]]
        if {$lower < $upper} {
            set low $vj
        } else {
            set high $vj
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Saturated drain current of one side, with the drain at vdd - vpk cos(theta) while the gate is at
# vbias + vdrive cos(theta). The amplitude is where the fundamental of the stack's current builds
# it across the side's load, vpk = a1 z_side, but no more than vdd - vknee: the drain's second
# harmonic deepens the trough, so the fundamental can't reach the knee (0.89 V against 0.96 V a
# side in a tt run of the committed design). Returns vpk (V) and peak, a0, a1, a2 in mA for the
# whole width.
proc waveform::saturated {table corner vbias vdrive vdd vknee width z_side} {
    set low 0.0
    set high [expr {$vdd - $vknee}]
    for {set step 0} {$step < 22} {incr step} {
        set vpk [expr {0.5 * ($low + $high)}]
        set terms [clipped $table $corner $vbias $vdrive $vdd $vpk $width]
        if {[dict get $terms a1] / 1000.0 * $z_side > $vpk} {
            set low $vpk
        } else {
            set high $vpk
        }
    }
    return [dict replace $terms vpk [expr {0.5 * ($low + $high)}]]
}

proc waveform::clipped {table corner vbias vdrive vdd vpk width} {
    set count 64
    set pi [expr {acos(-1)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set theta [expr {2.0 * $pi * $index / $count}]
        set vg [expr {$vbias + $vdrive * cos($theta)}]
        set drain [expr {$vdd - $vpk * cos($theta)}]
        lappend samples [expr {$width * [stack $table $corner $vg $drain $vdd]}]
    }
    return [fourier $samples]
}
