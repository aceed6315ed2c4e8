namespace eval waveform {
    variable points 256
}

# Fourier terms per um of one side's drain current for vgs = vbias + vdrive cos(theta):
# peak, dc (a0), fundamental (a1) and second harmonic (a2), all in mA/um.
proc waveform::terms {table corner vbias vdrive vds} {
    variable points
    set pi [expr {acos(-1)}]
    set sum0 0.0
    set sum1 0.0
    set cos2 0.0
    set sin2 0.0
    set peak 0.0
    for {set index 0} {$index < $points} {incr index} {
        set theta [expr {2.0 * $pi * $index / $points}]
        set vgs [expr {$vbias + $vdrive * cos($theta)}]
        set vgs [expr {max($vgs, [lindex [dict get $table vgs_v] 0])}]
        set current [tables::id $table $corner $vgs $vds]
        set peak [expr {max($peak, $current)}]
        set sum0 [expr {$sum0 + $current}]
        set sum1 [expr {$sum1 + $current * cos($theta)}]
        set cos2 [expr {$cos2 + $current * cos(2.0 * $theta)}]
        set sin2 [expr {$sin2 + $current * sin(2.0 * $theta)}]
    }
    return [dict create \
        peak $peak \
        a0 [expr {$sum0 / $points}] \
        a1 [expr {2.0 * $sum1 / $points}] \
        a2 [expr {2.0 * hypot($cos2, $sin2) / $points}]]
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
    return [device $table $corner $vg [expr {0.5 * ($low + $high)}]]
}

# Saturated drain current of one side, with the drain at vdd - vpk cos(theta) while the gate is at
# vbias + vdrive cos(theta). The amplitude is where the fundamental of the stack's current builds
# it across the side's load, vpk = a1 z_side. Returns vpk (V) and peak, a0, a1, a2 in mA for the
# whole width.
proc waveform::saturated {table corner vbias vdrive vdd width z_side} {
    set low 0.0
    set high [expr {0.999 * $vdd}]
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
    set sum0 0.0
    set sum1 0.0
    set cos2 0.0
    set sin2 0.0
    set peak 0.0
    for {set index 0} {$index < $count} {incr index} {
        set theta [expr {2.0 * $pi * $index / $count}]
        set vg [expr {$vbias + $vdrive * cos($theta)}]
        set drain [expr {$vdd - $vpk * cos($theta)}]
        set current [expr {$width * [stack $table $corner $vg $drain $vdd]}]
        set peak [expr {max($peak, $current)}]
        set sum0 [expr {$sum0 + $current}]
        set sum1 [expr {$sum1 + $current * cos($theta)}]
        set cos2 [expr {$cos2 + $current * cos(2.0 * $theta)}]
        set sin2 [expr {$sin2 + $current * sin(2.0 * $theta)}]
    }
    return [dict create peak $peak a0 [expr {$sum0 / $count}] a1 [expr {2.0 * $sum1 / $count}] \
        a2 [expr {2.0 * hypot($cos2, $sin2) / $count}]]
}
