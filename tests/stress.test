package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
namespace eval step {}
foreach library {dictfile predict benchfiles} {
    source sizing/lib/$library.tcl
}

# A prediction at two corners with every stress figure at 1.2 V, then one changed
proc predicted {args} {
    set line [dict create]
    foreach count {4 3 2 1} {
        foreach figure {vds_peak_all vgd_peak_all vsw_peak} {
            dict set line ${figure}_${count}on_v 1.2
        }
    }
    set result [dict create tt $line ff_cold_high $line]
    foreach {corner key value} $args {
        dict set result $corner $key $value
    }
    return $result
}

# The chain of behavioural sources that the benches' probes use, on two DC terms, at .op
proc chain_op {pick first second} {
    set folder [file join build tests stress]
    file mkdir $folder
    set lines [list "probe chain" "vp p 0 $first" "vn n 0 $second" \
        {*}[benchfiles::chain probe {v(p) v(n)} $pick] ".control" "op" {echo "probe = $&v(probe)"} ".endc" ".end"]
    set channel [open [file join $folder chain.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b [file join $folder chain.sp] 2>@1]
    if {![regexp -line {^probe = (\S+)$} $output - value]} {
        error "no probe value: $output"
    }
    return [format %.3f $value]
}

# BOUND
test stress-1.1 {a figure just past the bound is reported with its state and corner} -body {
    step::stress_past [predicted ff_cold_high vgd_peak_all_3on_v 1.501] 1.5
} -result {{vgd_peak_all with 3 on at ff_cold_high: 1.501 V, past stress_max_v = 1.5 V}}

test stress-1.2 {a figure just inside the bound is not reported} -body {
    step::stress_past [predicted ff_cold_high vgd_peak_all_3on_v 1.499] 1.5
} -result {}

test stress-1.3 {a missing figure fails} -body {
    step::stress_past [dict create tt [dict remove [dict get [predicted] tt] vsw_peak_1on_v]] 1.5
} -returnCodes error -result {the prediction at tt has no vsw_peak_1on_v}

# WORST OF THE TWO SIDES
test stress-2.1 {the larger of unequal P and N peaks, in both orders} -body {
    list [chain_op max 1.55 1.42] [chain_op max 1.42 1.55]
} -result {1.550 1.550}

test stress-2.2 {the lower of unequal X nodes, in both orders} -body {
    list [chain_op min -0.31 0.12] [chain_op min 0.12 -0.31]
} -result {-0.310 -0.310}

cleanupTests
