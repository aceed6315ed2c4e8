# Step 1: drain swing per side. The knee is a design choice here, and step 4 sizes the stack so
# that its on resistance at the peak current gives exactly this knee.
proc step::swing {state} {
    set design [dict get $state design]
    set vdd [dict get $design vdd_v]
    set vknee [expr {[dict get $design knee_fraction] * $vdd}]
    dict set state sizes vknee_v $vknee
    dict set state sizes vpk_v [expr {$vdd - $vknee}]
    return $state
}
