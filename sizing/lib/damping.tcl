# Step 7, second part: one series RC across the core supply that damps the resonance of the
# supply feed with the bypass of all units. C is damping_ratio times the bypass, and R is
# sqrt(Lfeed / C), of which the NMOS capacitor's channel holds a part. The rest is built from equal
# rppd bars in parallel, each long enough for the bar to outweigh its heads.
proc step::damping {state} {
    set design [dict get $state design]
    set kit [dict get $state kit]
    set units [dict get $design units]
    set lfeed [expr {[dict get $design lfeed_nh] * 1e-9}]
    set bypass [expr {$units * [dict get $state sizes bypass_c_pf] * 1e-12}]
    set capacitance [expr {[dict get $design damping_ratio] * $bypass}]
    set resistance [expr {sqrt($lfeed / $capacitance)}]
    set resonance [expr {1.0 / (2.0 * acos(-1) * sqrt($lfeed * $bypass))}]

    set tiles [decap::tiles $kit $design damping $capacitance 0 [dict get $design damp_gate_l_um] \
        [dict get $design damp_fingers]]
    set rest [expr {$resistance - [dict get $tiles esr_ohm]}]
    if {$rest <= 0} {
        error "damping: the capacitor's channel alone holds [format %.3f [dict get $tiles esr_ohm]] ohm, past the $resistance ohm the branch needs"
    }
    lassign [rppd_bars $kit $rest [dict get $design rppd_wide_um]] bars length value

    dict set state sizes feed_resonance_mhz [expr {$resonance / 1e6}]
    set state [decap::record $state damp $tiles]
    dict set state sizes damp_r_ohm $value
    dict set state sizes damp_bars $bars
    dict set state sizes damp_w_um [dict get $design rppd_wide_um]
    dict set state sizes damp_l_um $length
    return $state
}

# rppd of width w (um) and length l: R = sheet l / (w + dw) + 2 head / w
proc step::rppd_value {kit width length} {
    set sheet [dict get $kit rppd sheet_ohm]
    set head [dict get $kit rppd head_ohm_um]
    set dw [dict get $kit rppd dw_um]
    return [expr {$sheet * $length / ($width + $dw) + 2.0 * $head / $width}]
}

proc step::rppd_length {kit width resistance} {
    set sheet [dict get $kit rppd sheet_ohm]
    set head [dict get $kit rppd head_ohm_um]
    set dw [dict get $kit rppd dw_um]
    set length [expr {($resistance - 2.0 * $head / $width) * ($width + $dw) / $sheet}]
    return [expr {round($length * 200.0) / 200.0}]
}

# Fewest equal bars in parallel whose length reaches the kit's least
proc step::rppd_bars {kit resistance width} {
    set least [dict get $kit rppd min_l_um]
    for {set bars 1} {$bars <= 1000} {incr bars} {
        set length [rppd_length $kit $width [expr {$resistance * $bars}]]
        if {$length >= $least} {
            return [list $bars [format %.3f $length] [expr {[rppd_value $kit $width $length] / $bars}]]
        }
    }
    error "no count of rppd bars of $width um gives $resistance ohm"
}
