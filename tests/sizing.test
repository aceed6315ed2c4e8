package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir [file join $root build tests sizing]
configure -tmpdir [file join $root build tests sizing]
namespace eval step {}
foreach library {dictfile tables design waveform swing power load devices decap bypass straps geometry netlist
        complex combiner cx string_solve offstate damping bias predict count core_netlist benchfiles} {
    source sizing/lib/$library.tcl
}
set base [dictfile::read design/pa_core.tcl]

# Runs the tool on a design dict; returns {exit message files-written design-path out}
proc size_with {design {name case} {tech sizing/tech}} {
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
    set status [catch {exec [info nameofexecutable] sizing/size.tcl -design $path -out $out -tech $tech} message]
    set written [glob -nocomplain -directory $out -type f */*]
    return [list $status $message $written $path $out]
}

proc fails_naming {result key} {
    lassign $result status message written path
    expr {$status == 1 && [string match "*$path*" $message] && [string match "*$key*" $message] && [llength $written] == 0}
}

# The committed design, sized once for the tests that read its outputs
set sized_base [size_with $base base]
set base_params [dictfile::read [file join [lindex $sized_base 4] sizing pa_core.params.tcl]]

# DESIGN FILE
test design-1.0 {the committed design sizes and writes every file} -body {
    lassign $sized_base status message written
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
    lassign [size_with [dict replace $base sw_w_max_um 1500]] status message written path
    list $status [string match "*$path*" $message] [string match "*'sw_w_max_um'*" $message] [llength $written]
} -result {1 1 1 0}

test bounds-2.4 {a target past what the drive reaches stops the tool, naming the target} -body {
    fails_naming [size_with [dict replace $base psat_target_dbm 25]] psat_target_dbm
} -result 1

# NETLIST WRITER
proc unit_lines {result pattern} {
    set netlist [file join [lindex $result 4] netlist pa_stack.spice]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line $pattern $text]
}

# The writer alone, on the committed design's sizes with the finger widths changed, because a
# design of 4 um fingers and a 1 um cascode holds no network of the search
test netlist-1.1 {m1 and m2 take their widths from their own keys} -body {
    set text [netlist::pa_stack [dict merge $base_params {m1_wf_um 4 m2_wf_um 1}] "* case"]
    set m1 [lsort -unique [lmap line [regexp -all -inline -line {^xm1.*$} $text] {regexp -inline {w=\S+} $line}]]
    set m2 [lsort -unique [lmap line [regexp -all -inline -line {^xm2.*$} $text] {regexp -inline {w=\S+} $line}]]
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

# STRESS
test stress-3.1 {a bound just under the committed design's largest predicted stress reports that figure alone} -body {
    set result [size_with [dict replace $base stress_max_v 1.632]]
    list [lindex $result 0] [regexp -all -inline -line {^stress: .*$} [lindex $result 1]]
} -result {0 {{stress: vds_peak_all with 1 on at ff_cold_high: 1.633 V, past stress_max_v = 1.632 V}}}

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

proc bypass_for {currents {ripple 100}} {
    set corners {}
    foreach {corner current} $currents {
        dict set corners $corner i2_ma $current
    }
    set design [dict create fcarrier_hz 2.4e9 ripple_max_mv $ripple mim_unit_um 33.8 units 4 bypass_bulk_pf 0 \
        decap_wf_um 10 decap_rows 4 bypass_gate_l_um 2 bypass_fingers 20 path case]
    step::bypass [dict create design $design kit $::kit corners $corners sizes {}]
}

# A 33.8 um plate holds 1.5 x 33.8^2 + 4 x 0.04 x 33.8 = 1719.07 fF, 1547.16 fF at the least
# corner (x 0.9), which is 21.432 ohm at 4.8 GHz. 50 mA a side (100 mA at the centre tap) and
# 100 mV ask for 1 ohm, so 22 plates: 0.97414 ohm with 55 mohm / 22 of series resistance, 97.41 mV,
# 37.82 pF and 4 x 22 x 33.8^2 = 100534.7 um2 for the core.
test figures-1.3 {the bypass takes the worst corner, in either order, and matches the hand count} -body {
    set first [dict get [bypass_for {tt 40 ss_hot_low 50 ff_cold_high 30}] sizes]
    set second [dict get [bypass_for {tt 50 ss_hot_low 40 ff_cold_high 30}] sizes]
    list [dict get $first bypass_mim_count] [dict get $second bypass_mim_count] [dict get $first bypass_mim_side_um] \
        [format %.1f [dict get $first i2_ct_ma]] [format %.2f [dict get $first bypass_mim_pf]] \
        [format %.2f [dict get $first ripple_ct_mv]] [format %.1f [dict get $first bypass_mim_um2]] \
        [dict exists $first bypass_tiles]
} -result {22 22 33.800 100.0 37.82 97.41 100534.7 0}

# 22 plates reach 100 / 0.97414 = 102.65 mA; a hair more takes a 23rd.
test figures-1.4 {a second harmonic just inside and just past 22 plates' reach} -body {
    set inside [dict get [bypass_for {tt 51.32 ss_hot_low 20 ff_cold_high 10}] sizes]
    set past [dict get [bypass_for {tt 51.34 ss_hot_low 20 ff_cold_high 10}] sizes]
    list [dict get $inside bypass_mim_count] [dict get $past bypass_mim_count]
} -result {22 23}

test figures-1.6 {an odd finger count in a decoupling row stops the tool} -body {
    set design {decap_wf_um 10 decap_rows 4}
    decap::tiles $::kit $design cascode_gate 10e-12 1e10 2 21
} -returnCodes error -result {cascode_gate: a decoupling row needs an even count of fingers, not 21}

test figures-1.7 {bulk NMOS tiles beside the plates are drawn only when asked for} -body {
    set corners {tt {i2_ma 50}}
    set design [dict create fcarrier_hz 2.4e9 ripple_max_mv 100 mim_unit_um 33.8 units 4 bypass_bulk_pf 40 \
        decap_wf_um 10 decap_rows 4 bypass_gate_l_um 2 bypass_fingers 20 path case]
    set sizes [dict get [step::bypass [dict create design $design kit $::kit corners $corners sizes {}]] sizes]
    list [dict get $sizes bypass_mim_count] [expr {[dict get $sizes bypass_c_pf] >= 40 * 0.953}]
} -result {22 1}

# SUPPLY OVERSHOOT
# Feed and bypass alone ring at Z0 = sqrt(0.25 nH / 100 pF) = 1.5811 ohm, so a 100 mA step peaks
# at 158.1 mV with no feed resistance; with 0.05 ohm of feed it settles at 5 mV.
test damping-1.1 {an undamped feed rings to the step times its characteristic impedance, within 1 %} -body {
    set peak [damping::overshoot 0.25e-9 0.0 100e-12 1e-18 1e6 0.1]
    list [format %.1f [expr {1000.0 * $peak}]] [expr {abs($peak / 0.158114 - 1.0) < 0.01}]
} -match glob -result {15* 1}

test damping-1.2 {the damping branch at R = sqrt(L / C) cuts the peak, and more C cuts it further} -body {
    set one [damping::overshoot 0.25e-9 0.05 100e-12 300e-12 [expr {sqrt(0.25e-9 / 300e-12)}] 0.1]
    set two [damping::overshoot 0.25e-9 0.05 100e-12 800e-12 [expr {sqrt(0.25e-9 / 800e-12)}] 0.1]
    list [expr {$one < 0.1581}] [expr {$two < $one}] [expr {$two > 0.005}]
} -result {1 1 1}

proc damping_for {limit} {
    set predict {}
    foreach corner {tt ss_hot_low ff_cold_high} {
        dict set predict $corner {idc_4on_ma 400 idc_3on_ma 260 idc_2on_ma 180 idc_1on_ma 120}
    }
    set design [dict create units 4 lfeed_nh 0.25 rfeed_ohm 0.05 overshoot_max_mv $limit damping_ratio_max 8 \
        decap_wf_um 10 decap_rows 4 damp_gate_l_um 8 damp_fingers 6 rppd_wide_um 20 path case.tcl]
    step::damping [dict create design $design kit $::kit sizes [dict create bypass_mim_pf 30 predict $predict]]
}

test damping-1.3 {the least ratio on the ladder whose overshoot holds the bound, just inside and just past} -body {
    set sizes [dict get [damping_for 1000] sizes]
    set chosen [dict get $sizes damping_ratio]
    set figure [expr {1000.0 * [damping::overshoot 0.25e-9 0.05 120e-12 [expr {$chosen * 120e-12}] \
        [expr {sqrt(0.25e-9 / ($chosen * 120e-12))}] 0.14]}]
    set inside [dict get [damping_for [expr {$figure + 0.01}]] sizes damping_ratio]
    set past [dict get [damping_for [expr {$figure - 0.01}]] sizes damping_ratio]
    list $chosen [dict get $sizes en_step_ma] $inside [expr {$past > $chosen}]
} -result {1 140.0 1 1}

test damping-1.4 {no ratio up to damping_ratio_max holds a bound too tight, and the tool says so} -body {
    list [catch {damping_for 5} message] [string match "case.tcl:*'damping_ratio_max'*'overshoot_max_mv'*" $message]
} -result {1 1}

# MIM OF THE CORE
set mim_entry {bypass_um2 170000 branch_um2 4800 budget_um2 174800}
test mim-1.1 {the core's MIM just inside the kit's area passes, and 1 um2 past it stops naming the shortfall} -body {
    set zero [dict map {miss value} $offstate::slack {expr {0.0}}]
    set inside [catch {offstate::bounds $bound_design [dict replace $zero mim 0.0] 0 $mim_entry}]
    set past [catch {offstate::bounds $bound_design [dict replace $zero mim [expr {1.0 / 174800}]] 0 \
        [dict replace $mim_entry branch_um2 4801]} message]
    list $inside $past [string match "*170000 um2 of bypass and 4801 um2 of off-state branches, 1 um2 past the 174800 um2*" $message]
} -result {0 1 1}

proc tech_copy {name area} {
    set folder [makeDirectory tech_$name]
    foreach file [glob sizing/tech/*.tcl] {
        file copy -force $file $folder
    }
    set path [file join $folder sg13_kit.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^(\s*gr_max_um2) .*$} $text "\\1 $area"]
    close $channel
    return $folder
}

# The committed design sits just inside the kit's area; with the area cut to its bypasses and 1 um2
# no off-state branch fits.
test mim-1.2 {the committed design sized just inside the kit's area, and one with no room past its bypasses stops} -body {
    set total [dict get $base_params mim_core_um2]
    set bypass [dict get $base_params bypass_mim_um2]
    set past [size_with $base mim_past [tech_copy past [expr {$bypass + 1.0}]]]
    list [lindex $sized_base 0] [expr {$total <= 174800 && $total > 0.99 * 174800}] [fails_naming $past ripple_max_mv] \
        [string match "*kit's recommended area (MIM.gR)*um2 past the*" [lindex $past 1]]
} -result {0 1 1 1}

test mim-1.6 {the MIM a design leaves is the kit's area less the core's sum, within the file's six digits} -body {
    expr {abs([dict get $base_params mim_left_um2] + [dict get $base_params mim_core_um2] - 174800.0) < 1.0}
} -result 1

test mim-1.3 {every plate of the core is at most the kit's 33.8 um} -body {
    set sides [list [dict get $base_params bypass_mim_side_um] [dict get $base_params ct_side_um] \
        [dict get $base_params csh_side_um]]
    if {[dict exists $base_params cx_side_um]} {
        lappend sides [dict get $base_params cx_side_um]
    }
    expr {[tcl::mathfunc::max {*}$sides] <= 33.8}
} -result 1

test mim-1.4 {a plate side just past 33.8 um stops the tool} -body {
    fails_naming [size_with [dict replace $base mim_unit_um 33.805]] mim_unit_um
} -result 1

test mim-1.5 {the MIM of the written netlists sums to the tool's figure, and none sits on the cascode gate} -body {
    set area 0.0
    set on_gate 0
    foreach cell {pa_unit pa_core} {
        set channel [open [file join [lindex $sized_base 4] netlist $cell.spice]]
        set text [read $channel]
        close $channel
        set copies [expr {$cell eq "pa_unit" ? 4 : 1}]
        foreach {- a b w l} [regexp -all -inline -line {^x\S+ (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} $text] {
            set area [expr {$area + $copies * $w * $l}]
            if {"CG" in [list $a $b]} {
                incr on_gate
            }
        }
    }
    list [expr {abs($area - [dict get $base_params mim_core_um2]) < 1.0}] $on_gate
} -result {1 0}

# A technology folder whose lv table has its cx entry garbled or cut out
proc tech_with_cx {name mode} {
    set folder [makeDirectory tech_cx_$name]
    foreach file [glob sizing/tech/*.tcl] {
        file copy -force $file $folder
    }
    set path [file join $folder sg13_lv_nmos.tcl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "\ncx \{" $text]
    if {$mode eq "garbled"} {
        set at [string first "c_ff_per_um \{" $text $start]
        set text [string replace $text [expr {$at + 13}] [expr {$at + 13}] "x"]
    } else {
        set text [string range $text 0 $start]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test cxtool-1.1 {a garbled value in the cx entry stops the tool, naming the file and key, and writes nothing} -body {
    lassign [size_with $base cx_garbled [tech_with_cx garbled garbled]] status message written
    list $status [string match "*sg13_lv_nmos.tcl: key 'cx.corners.tt.on.c_ff_per_um'*" $message] [llength $written]
} -result {1 1 0}

test cxtool-1.2 {an lv table without its cx entry stops the tool, naming the key, and writes nothing} -body {
    lassign [size_with $base cx_missing [tech_with_cx missing missing]] status message written
    list $status [string match "*sg13_lv_nmos.tcl: key 'cx' is missing*" $message] [llength $written]
} -result {1 1 0}

# DEVICE COUNT
# The drawn sizes of commit dee9339 extract to 9117 devices with parasitics c (one a finger, one
# a MIM plate or rppd bar): 4 x (4 x 126 stack + 2 x 552 switch + 20 MIM + 60 CG + 320 bypass + 4
# driver + 4 divider) + 2 replica + 2 feeds + 1008 damping + 41 bars.
test count-1.1 {the drawn sizes count 9117 devices, the extracted figure} -body {
    count::core [dictfile::read tests/cases/dee9339.params.tcl] 4
} -result 9117

# The drawn core of commit 5fb1682 extracts to 7498 devices with parasitics c: 4 x (4 x 108 stack +
# 2 x 552 switch + 15 bypass + 28 off-branch MIM + 60 CG + 4 driver + 4 divider) + 2 replica +
# 2 feeds + 864 damping + 42 bars.
test count-1.2 {the committed design counts 7498 devices, the figure of its extracted core} -body {
    list [count::core $base_params 4] [dict get $base_params devices_core]
} -result {7498 7498}

# FIXED POINT WITH THE DRAWN WIRING
# Wiring of the drawn core of commit 5fb1682, extracted with parasitics c (sizing/cwire.tcl): DP1
# less its 163.1 fF to XP, and XP.
test fixedpoint-1.1 {the design sizes again with the wiring of its own drawn core} -body {
    set wired [dict replace $base cwire_ff 614.0 cwire_width_um 1080 xwire_ff 1448 xwire_width_um 5520]
    lindex [size_with $wired drawn_wiring] 0
} -result 0

# DRAWN SIZES AND STUDY NETLISTS
test drawn-1.1 {the drawn sizes are written back as they were read, but for the header} -body {
    set out [makeDirectory drawn]
    exec [info nameofexecutable] sizing/size.tcl -sizes tests/cases/dee9339.params.tcl -out $out
    set lines {}
    foreach path [list tests/cases/dee9339.params.tcl [file join $out sizing pa_core.params.tcl]] {
        set channel [open $path]
        lappend lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^(#|design )}]
        close $channel
    }
    expr {[lindex $lines 0] eq [lindex $lines 1]}
} -result 1

test drawn-1.2 {the drawn sizes give the NMOS bypass in pa_stack and no MIM bypass} -body {
    set out [makeDirectory drawn]
    set text [read [set channel [open [file join $out netlist pa_stack.spice]]]]
    close $channel
    set unit [read [set channel [open [file join $out netlist pa_unit.spice]]]]
    close $channel
    list [regexp -line {^xcb VSS VDD VSS VSS sg13_lv_nmos } $text] [regexp -line {^xcb_\d+ } $unit]
} -result {1 0}

test wired-1.1 {the study netlist adds the drawn wiring at each drain and X, the signed-off one has none} -body {
    set out [lindex $sized_base 4]
    set lines {}
    foreach folder {netlist wired/netlist} {
        set channel [open [file join $out $folder pa_unit.spice]]
        lappend lines [regexp -all -inline -line {^c\S+ \S+ VSS \S+$} [read $channel]]
        close $channel
    }
    lassign $lines plain wired
    list [llength $plain] [llength $wired] \
        [expr {[lindex [lsearch -inline -index 0 $wired cwirep] 3] eq [format %.6gf [dict get $base_params cwire_ff]]}] \
        [expr {[lindex [lsearch -inline -index 0 $wired cxwiren] 3] eq [format %.6gp [dict get $base_params xwire_pf]]}]
} -result {0 4 1 1}

test cxnet-1.1 {an NMOS Cx is one device a side, gate on the drain, diffusions on X} -body {
    set sizes [dict merge $base_params {cx_nf 240 cx_rows 12 cx_wf_um 10 cx_l_um 1 cx_w_um 2400}]
    dict unset sizes cx_count
    set text [corenet::pa_unit $sizes [dict merge $base {path case}] "* case"]
    lmap line [regexp -all -inline -line {^xcx[pn]\S* .*$} $text] {lrange $line 0 7}
} -result {{xcxp XP DP XP VSS sg13_lv_nmos w=2400u l=1u} {xcxn XN DN XN VSS sg13_lv_nmos w=2400u l=1u}}

test compare-1.1 {both Cx devices are recorded, the chosen one with the design's MIM} -body {
    set designs [dict get $base_params designs]
    set chosen [dict get $base cx_device]
    set other [expr {$chosen eq "cap_cmim" ? "sg13_lv_nmos" : "cap_cmim"}]
    list [lsort [dict keys $designs]] [dict get $designs $chosen chosen] [dict get $designs $other chosen] \
        [expr {[dict get $designs $chosen mim_core_um2] == [dict get $base_params mim_core_um2]}] \
        [dict exists $designs $other predict] [dict exists $designs $other devices_core]
} -result {{cap_cmim sg13_lv_nmos} 1 0 1 1 1}

cleanupTests
