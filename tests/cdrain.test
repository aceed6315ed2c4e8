package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/check_cdrain.tcl

proc results {name} {
    set path tests/cases/$name
    set channel [open $path r]
    set output [read $channel]
    close $channel
    return [cdrain::parse $path $output]
}

proc check {args} {
    set status [catch {exec [info nameofexecutable] sizing/check_cdrain.tcl {*}$args} output]
    return [list $status $output]
}

# BOUND
# The schematic gives 600 fF and the extracted unit 1000 fF, so the bound lies at 450 fF of cwire.
test cdrain-1.1 {schematic plus cwire just inside 5 % of the extracted unit passes} -body {
    set verdict [cdrain::judge [results cdrain_schematic.out] [results cdrain_dp_larger.out] 449.5]
    list [dict get $verdict pass] [format %.2f [expr {100.0 * [dict get $verdict error]}]]
} -result {1 4.95}

test cdrain-1.2 {schematic plus cwire just past 5 % above the extracted unit fails} -body {
    set verdict [cdrain::judge [results cdrain_schematic.out] [results cdrain_dp_larger.out] 450.5]
    list [dict get $verdict pass] [format %.2f [expr {100.0 * [dict get $verdict error]}]]
} -result {0 5.05}

test cdrain-1.3 {schematic plus cwire just past 5 % below the extracted unit fails} -body {
    set verdict [cdrain::judge [results cdrain_schematic.out] [results cdrain_dp_larger.out] 349.5]
    list [dict get $verdict pass] [format %.2f [expr {100.0 * [dict get $verdict error]}]]
} -result {0 -5.05}

# LARGER DRAIN
test cdrain-2.1 {the larger drain is taken when DP is larger} -body {
    cdrain::larger [results cdrain_dp_larger.out]
} -result {DP 1.00000E-12}

test cdrain-2.2 {the larger drain is taken when DN is larger} -body {
    cdrain::larger [results cdrain_dn_larger.out]
} -result {DN 1.00000E-12}

test cdrain-2.3 {the check compares the larger drains of both netlists, in either order} -body {
    set first [cdrain::judge [results cdrain_schematic.out] [results cdrain_dp_larger.out] 400]
    set second [cdrain::judge [results cdrain_dn_larger.out] [results cdrain_dp_larger.out] 0]
    lmap verdict [list $first $second] {
        lmap key {schematic_side schematic_ff extracted_side extracted_ff} {
            set value [dict get $verdict $key]
            expr {[string is double -strict $value] ? [format %.1f $value] : $value}
        }
    }
} -result {{DP 600.0 DP 1000.0} {DN 1000.0 DP 1000.0}}

# BAD INPUT
test cdrain-3.6 {a missing parameter file given with -params fails with a message naming it} -body {
    lassign [check -params tests/cases/no_such.params.tcl -out build/tests/cdrain] status output
    list $status [string match "*tests/cases/no_such.params.tcl*" $output] [string match "*unknown option*" $output]
} -result {1 1 0}

test cdrain-3.1 {a missing extracted netlist fails with a message} -body {
    check -schematic tests/cases/cdrain_pa_stack.spice -extracted tests/cases/no_such_pa_stack.spice \
        -out build/tests/cdrain
} -result {1 {cdrain: tests/cases/no_such_pa_stack.spice: extracted netlist is missing}}

test cdrain-3.2 {a garbled .ac result fails with a message} -body {
    results cdrain_garbled.out
} -returnCodes error -result {tests/cases/cdrain_garbled.out:12: garbled result 'cdrain DP 9.74445E-1.3'}

test cdrain-3.3 {a simulator error fails with a message} -body {
    results cdrain_error.out
} -returnCodes error -result {tests/cases/cdrain_error.out:9: simulator error 'Error: no such vector i(vdp)'}

test cdrain-3.4 {output without a DN result fails} -body {
    set channel [open tests/cases/cdrain_dp_larger.out r]
    set output [read $channel]
    close $channel
    cdrain::parse truncated [join [lrange [split $output \n] 0 12] \n]
} -returnCodes error -result {truncated: no result for DN}

test cdrain-3.5 {an instance with no known kit library fails} -body {
    cdrain::netlist tests/cases/cdrain_unknown_model.spice extracted
} -returnCodes error -result {tests/cases/cdrain_unknown_model.spice: no kit library is known for 'cap_rfcmim'}

# DECK
test cdrain-4.1 {the deck loads the libraries that the netlist instantiates} -body {
    lassign [cdrain::netlist tests/cases/cdrain_pa_stack.spice schematic] order needed
    set deck [cdrain::deck tests/cases/cdrain_pa_stack.spice schematic $order $needed]
    regexp -all -inline -line {^(?:\.lib|xdut|vdp|vdn) .*$} $deck
} -result {{.lib cornerMOSlv.lib mos_tt} {.lib cornerCAP.lib cap_typ} {xdut INP INN DP DN CG VDD VSS pa_stack} {vdp DP 0 dc 1.2 ac 1} {vdn DN 0 dc 1.2 ac 0}}

cleanupTests
