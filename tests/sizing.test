package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
namespace eval step {}
foreach library {dictfile tables design waveform swing power load devices decap bypass straps geometry netlist
        complex combiner string_solve offstate damping bias predict core_netlist benchfiles} {
    source sizing/lib/$library.tcl
}
set base [dictfile::read design/pa_core.tcl]

# Runs the tool on a design dict; returns {exit message files-written}
proc size_with {design {name case}} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder design.tcl]
    set channel [open $path w]
    dict for {key value} $design {
        puts $channel [list $key $value]
    }
    close $channel
    set out [file join $folder out]
    set status [catch {exec [info nameofexecutable] sizing/size.tcl -design $path -out $out} message]
    set written [glob -nocomplain -directory $out -type f */*]
    return [list $status $message $written $path $out]
}

proc fails_naming {result key} {
    lassign $result status message written path
    expr {$status == 1 && [string match "*$path*" $message] && [string match "*$key*" $message] && [llength $written] == 0}
}

# DESIGN FILE
test design-1.0 {the committed design sizes and writes every file} -body {
    lassign [size_with $base] status message written
    list $status [lsort [lmap file $written {file tail $file}]]
} -result {0 {combiner.spice design.param pa_core.params.tcl pa_core.spice pa_stack.spice pa_unit.spice probes.spice}}

set index 0
foreach key [dict keys $base] {
    test design-2.[incr index] "a missing $key stops the tool" -body {
        fails_naming [size_with [dict remove $base $key]] $key
    } -result 1
}

test design-3.1 {a garbled number stops the tool} -body {
    fails_naming [size_with [dict replace $base vdd_v 1.2.3]] vdd_v
} -result 1

test design-3.2 {an unknown key stops the tool} -body {
    fails_naming [size_with [dict replace $base vdd 1.2]] vdd
} -result 1

test design-3.3 {a file that is not a dict stops the tool} -body {
    lassign [size_with $base] - - - path
    set channel [open $path a]
    puts $channel "orphan"
    close $channel
    set out [file join [file dirname $path] out2]
    list [catch {exec [info nameofexecutable] sizing/size.tcl -design $path -out $out} message] \
        [string match "*$path*not a Tcl dict*" $message] [file exists $out]
} -result {1 1 0}

test design-3.4 {a wrong kit name stops the tool} -body {
    fails_naming [size_with [dict replace $base kit nokit]] kit
} -result 1

# FINGER RANGE
test fingers-1.1 {a finger width just under the model's range stops the tool} -body {
    fails_naming [size_with [dict replace $base finger_w_um 0.149]] finger_w_um
} -result 1

test fingers-1.2 {a finger width just over the model's range stops the tool} -body {
    fails_naming [size_with [dict replace $base finger_w_um 10.01]] finger_w_um
} -result 1

test fingers-1.3 {the model's upper end and the least finger that takes a contact pass the range check} -body {
    list [fails_naming [size_with [dict replace $base finger_w_um 0.3]] finger_w_um] \
        [lindex [size_with [dict replace $base finger_w_um 10]] 0]
} -result {0 0}

test fingers-1.4 {a cascode ratio that takes m2 just under the range stops the tool} -body {
    fails_naming [size_with [dict replace $base finger_w_um 5 m2_w_ratio 0.0299]] m2_w_ratio
} -result 1

# The model goes down to 0.15 um, but the netlist takes its junctions from the drawn row,
# whose strips need a 0.3 um finger for one contact.
test fingers-1.5 {a finger inside the model's range but too narrow for a contact stops the tool} -body {
    lassign [size_with [dict replace $base finger_w_um 0.295]] status message written
    list $status [string match "*m1_wf_um of 0.295 um*contact*" $message] [llength $written]
} -result {1 1 0}

# BOUNDS OF THE DRAIN NETWORK
# Each bound against a miss just inside what rounding may use up and one just past it
set bound_design [dict replace $base path case.tcl]
set index 0
dict for {name entry} $offstate::slack {
    lassign $entry allowed key
    set zero [dict map {miss value} $offstate::slack {expr {0.0}}]
    test bounds-1.[incr index] "a $name miss just inside its slack passes" -body {
        offstate::bounds $bound_design [dict replace $zero $name [expr {$allowed * 0.99}]]
    } -result {}
    test bounds-1.[incr index] "a $name miss just past its slack stops, naming $key and the file" -body {
        list [catch {offstate::bounds $bound_design [dict replace $zero $name [expr {$allowed + 1e-4}]]} message] \
            [string match "case.tcl:*'$key'*" $message]
    } -result {1 1}
}

test bounds-1.[incr index] {a switch at its largest width is named with the miss} -body {
    set zero [dict map {miss value} $offstate::slack {expr {0.0}}]
    catch {offstate::bounds $bound_design [dict replace $zero off_swing 0.5] [dict get $base sw_w_max_um]} message
    string match "*'off_swing_max_v'*'sw_w_max_um'*" $message
} -result 1

test bounds-2.1 {a branch Q beyond any switch stops the tool, naming branch_q_min} -body {
    fails_naming [size_with [dict replace $base branch_q_min 1000]] branch_q_min
} -result 1

test bounds-2.2 {a stack capacitance beyond what the tuning allows stops the tool} -body {
    lassign [size_with [dict replace $base cdrain_on_ff_per_um 8 cdrain_off_ff_per_um 8]] status message written path
    list $status [string match "*$path*" $message] [regexp {'(pf_min|z_tolerance|cdrain_on_ff_per_um)'} $message] \
        [llength $written]
} -result {1 1 1 0}

test bounds-2.3 {an off-drain swing that needs a wider switch than allowed stops the tool, naming both keys} -body {
    lassign [size_with [dict replace $base sw_w_max_um 300]] status message written path
    list $status [string match "*$path*" $message] [string match "*'sw_w_max_um'*" $message] [llength $written]
} -result {1 1 1 0}

# NETLIST WRITER
proc unit_lines {result pattern} {
    set netlist [file join [lindex $result 4] netlist pa_stack.spice]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line $pattern $text]
}

test netlist-1.1 {m1 and m2 take their widths from their own keys} -body {
    set result [size_with [dict replace $base finger_w_um 4 m2_w_ratio 0.25]]
    set m1 [lsort -unique [lmap line [unit_lines $result {^xm1.*$}] {regexp -inline {w=\S+} $line}]]
    set m2 [lsort -unique [lmap line [unit_lines $result {^xm2.*$}] {regexp -inline {w=\S+} $line}]]
    list $m1 $m2
} -result {w=4u w=1u}

test netlist-1.2 {the two sides have equal finger counts and every junction is its own} -body {
    set result [size_with $base]
    set junctions [lmap line [unit_lines $result {^xm1p_.*$}] {lindex $line 1}]
    list [llength [unit_lines $result {^xm1p_.*$}]] [llength [unit_lines $result {^xm2n_.*$}]] \
        [llength [lsort -unique $junctions]] [expr {[llength $junctions] % 2}]
} -match glob -result {[1-9]* [1-9]* [1-9]* 0}

test netlist-1.3 {no instance line carries m=} -body {
    llength [unit_lines [size_with $base] {^x.*\mm\s*=.*$}]
} -result 0

# A looser off-drain swing lets the string hold with 5 um fingers, whose junctions the hand
# figures below are for.
test netlist-1.4 {every 5 um finger carries its junctions, and the outer m1 of a side the whole source strip} -body {
    set result [size_with [dict replace $base finger_w_um 5 off_swing_max_v 0.3]]
    set bare [unit_lines $result {^x(?!.*\mad=\S+p as=\S+p pd=\S+u ps=\S+u$).*sg13_lv_nmos.*$}]
    set outer [lmap line [unit_lines $result {^xm1[pn]_.*$}] {regexp -inline {as=\S+} $line}]
    list [llength $bare] [lsort -unique [lmap line [unit_lines $result {^xm2.*$}] {regexp -inline {ad=\S+} $line}]] \
        [lindex $outer 0] [lindex $outer 1] [lindex $outer end-1] [lindex $outer end]
} -result {0 ad=0.95p as=1.9p as=0.95p as=0.95p as=1.9p}

# STRAP COUNTS
set kit [dictfile::read sizing/tech/sg13_kit.tcl]

test netlist-1.5 {a switch of three rows of 166 fingers carries three rows' junctions, against the extracted row} -body {
    # One row of 166 x 10 um fingers extracted by Magic: ad 315.4p, as 318.4p, pd 1723.08u, ps 1743.68u
    lrange [corenet::mos xsw X G VSS VSS sg13_lv_nmos 4980 0.13 498 3] 9 12
} -result {ad=946.2p as=955.2p pd=5169.24u ps=5231.04u}

test netlist-1.6 {one row of the same switch has two end strips, not six} -body {
    lrange [corenet::mos xsw X G VSS VSS sg13_lv_nmos 4980 0.13 498] 9 12
} -result {ad=946.2p as=949.2p pd=5169.24u ps=5189.84u}

test straps-1.1 {42 mA of drain current against the hand figure} -body {
    set counts [step::strap_counts $kit 42.0]
    dict with counts {
        list $contacts $via1 $via4 $topvia1 $topvia2 $metal2_um $topmetal1_um $topmetal2_um
    }
} -result {140 105 105 30 5 21.00 2.80 2.63}

test straps-1.2 {a current just past each whole count takes one more cut} -body {
    set counts [step::strap_counts $kit 42.01]
    dict with counts {
        list $contacts $via1 $topvia1
    }
} -result {141 106 31}

test straps-1.3 {the straps take the highest of unequal corner currents, in either order} -body {
    set results {}
    foreach order {{tt 10 ss_hot_low 20 ff_cold_high 30} {tt 30 ss_hot_low 20 ff_cold_high 10}} {
        set corners {}
        foreach {corner current} $order {
            dict set corners $corner idc_ma $current
            dict set corners $corner iq_ma 1
        }
        set state [dict create design {units 4 strap_margin 1} kit $kit sizes {nf 10} corners $corners]
        set state [step::straps $state]
        lappend results [dict get $state sizes straps drain i_ma] [dict get $state sizes strap_corner]
    }
    set results
} -result {30.00 ff_cold_high 30.00 tt}

# HAND FIGURES
# Table with id = 1 mA/um per volt above 0.5 V at every VDS, so that a gate biased at 0.5 V
# conducts a half sine: a0 = peak/pi, a1 = peak/2, a2 = 2 peak/(3 pi).
proc linear_table {} {
    set vgs {}
    for {set index 0} {$index <= 26} {incr index} {
        lappend vgs [format %.2f [expr {$index * 0.05}]]
    }
    set row [lmap value $vgs {expr {max(0.0, $value - 0.5)}}]
    set corners {}
    foreach corner {tt ss_hot_low ff_cold_high} {
        dict set corners $corner [dict create vdd_v 1.2 temp_c 27 ron_ohm_um 100 \
            id_ma_per_um [lrepeat 2 $row] cgg_ff_per_um [lrepeat 27 1] \
            cdd_on_ff_per_um {1 1} cdd_off_ff_per_um {1 1}]
    }
    return [dict create kit ihp-sg13g2 device sg13_lv_nmos l_um 0.13 wf_char_um 5 \
        wf_range_um {0.15 10} vgs_v $vgs vds_v {0.05 1.2} corners $corners path linear]
}

test figures-1.1 {Fourier terms of a half sine against the hand figures} -body {
    set terms [waveform::terms [linear_table] tt 0.5 0.5 0.6]
    set pi [expr {acos(-1)}]
    set hand [dict create peak 0.5 a0 [expr {0.5 / $pi}] a1 0.25 a2 [expr {1.0 / (3.0 * $pi)}]]
    set off {}
    dict for {key value} $hand {
        if {abs([dict get $terms $key] / $value - 1.0) > 0.005} {
            lappend off $key [dict get $terms $key] $value
        }
    }
    set off
} -result {}

test figures-1.5 {the bias voltage for a current density against the hand figure} -body {
    format %.4f [tables::vgs_for_id [linear_table] tt 0.1 0.6]
} -result 0.6000

test figures-1.2 {combiner efficiency at k = 0.7 and Q = 10 against the hand figure} -body {
    set state [step::power [dict create design {kcoup 0.7 qwind 10 psat_target_dbm 20 units 4} sizes {}]]
    list [format %.4f [dict get $state sizes eta_comb]] [format %.2f [expr {[dict get $state sizes pu_w] * 1000}]]
} -result {0.7522 33.24}

proc bypass_for {currents} {
    set corners {}
    foreach {corner current} $currents {
        dict set corners $corner i2_ma $current
    }
    set design {fcarrier_hz 2.4e9 ripple_max_mv 50 decap_wf_um 10 decap_rows 4 bypass_gate_l_um 2
        bypass_fingers 20 path case}
    step::bypass [dict create design $design kit $::kit corners $corners sizes {}]
}

# 50 mA at the centre tap and 50 mV at 4.8 GHz ask for 1 S. A 10 x 2 um finger holds
# 12.637 x 20 - 0.050 x 10 = 252.24 fF, 240.38 fF at the least corner (137.93 ohm), in series
# with 3995 x 2 / 120 = 66.58 ohm of channel: 153.16 ohm, so 154 fingers, 8 rows of 20 in two
# tiles, 40.36 pF and 0.416 ohm.
test figures-1.3 {the bypass takes the worst corner, in either order, and matches the hand count} -body {
    set first [bypass_for {tt 20 ss_hot_low 25 ff_cold_high 10}]
    set second [bypass_for {tt 25 ss_hot_low 20 ff_cold_high 10}]
    set sizes [dict get $first sizes]
    list [dict get $sizes bypass_tiles] [dict get $sizes bypass_rows] [dict get $second sizes bypass_tiles] \
        [format %.1f [dict get $sizes i2_ct_ma]] [format %.2f [dict get $sizes bypass_c_pf]] \
        [format %.3f [dict get $sizes bypass_esr_ohm]]
} -result {2 4 2 50.0 40.36 0.416}

# 160 fingers reach 26.12 mA a side; one finger more takes a ninth row and three tiles of three.
test figures-1.4 {a second harmonic just inside and just past two full tiles' reach} -body {
    set inside [dict get [bypass_for {tt 26.10 ss_hot_low 20 ff_cold_high 10}] sizes]
    set past [dict get [bypass_for {tt 26.13 ss_hot_low 20 ff_cold_high 10}] sizes]
    list [dict get $inside bypass_tiles] [dict get $inside bypass_rows] \
        [dict get $past bypass_tiles] [dict get $past bypass_rows]
} -result {2 4 3 3}

test figures-1.6 {an odd finger count in a decoupling row stops the tool} -body {
    set design {fcarrier_hz 2.4e9 ripple_max_mv 50 decap_wf_um 10 decap_rows 4 bypass_gate_l_um 2
        bypass_fingers 21 path case}
    step::bypass [dict create design $design kit $::kit corners {tt {i2_ma 20}} sizes {}]
} -returnCodes error -result {bypass: a decoupling row needs an even count of fingers, not 21}

cleanupTests
