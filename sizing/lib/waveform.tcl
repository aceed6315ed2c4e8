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
