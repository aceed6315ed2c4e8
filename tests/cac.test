package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/core_cac.tcl

proc cac {args} {
    set status [catch {exec [info nameofexecutable] sizing/core_cac.tcl -out build/tests/cac {*}$args} output]
    return [list $status $output]
}

proc results {name} {
    set path tests/cases/$name
    set channel [open $path r]
    set output [read $channel]
    close $channel
    return [cac::parse $path $output]
}

proc row {output name} {
    regexp -line "^[string map {. \.} $name]\\s+(\\S+) fF\\s+(\\S+) fF$" $output -> dp inp
    return [list $dp $inp]
}

# HAND CALCULATION
# DP1 sees 1 pF to VSS and 10 fF to INP, INP 2 pF and the same 10 fF, every other port AC-grounded,
# so the .ac gives 1010 and 2010 fF; the second case adds 100 and 50 fF.
test cac-1.1 {the .ac gives each port's capacitance and the second less the first} -body {
    lassign [cac tests/cases/cac_core_bare.spice tests/cases/cac_core_filled.spice] status output
    list $status [row $output tests/cases/cac_core_bare.spice] [row $output tests/cases/cac_core_filled.spice] \
        [row $output "second less first"]
} -result {0 {1010.0 2010.0} {1110.0 2060.0} {+100.0 +50.0}}

test cac-1.2 {the netlists in the other order give the difference with its sign turned} -body {
    lassign [cac tests/cases/cac_core_filled.spice tests/cases/cac_core_bare.spice] status output
    list $status [row $output "second less first"]
} -result {0 {-100.0 -50.0}}

# BAD INPUT
test cac-2.1 {a missing netlist fails with a message naming it} -body {
    lassign [cac tests/cases/no_such.spice] status output
    list $status [string match "*tests/cases/no_such.spice: extracted netlist is missing*" $output]
} -result {1 1}

test cac-2.2 {a pa_core without one of its ports fails} -body {
    lassign [cac tests/cases/cac_core_ports.spice] status output
    list $status [string match "*pa_core has ports*" $output]
} -result {1 1}

test cac-2.3 {an instance of a model with no known kit library fails} -body {
    lassign [cac tests/cases/cac_core_model.spice] status output
    list $status [string match "*no kit library is known for 'nokit_cap'*" $output]
} -result {1 1}

test cac-2.4 {a result line without its value fails} -body {
    list [catch {results cac_garbled.out} message] [string match "*:3: garbled result*" $message]
} -result {1 1}

test cac-2.5 {a log without one port's result fails} -body {
    list [catch {results cac_missing.out} message] [string match "*no result for INP*" $message]
} -result {1 1}

test cac-2.6 {a port given twice fails} -body {
    list [catch {results cac_twice.out} message] [string match "*:3: a second result for DP1*" $message]
} -result {1 1}

test cac-2.7 {a simulator error fails} -body {
    list [catch {results cac_error.out} message] [string match "*:2: simulator error*" $message]
} -result {1 1}

test cac-2.8 {three netlists fail} -body {
    lassign [cac tests/cases/cac_core_bare.spice tests/cases/cac_core_bare.spice tests/cases/cac_core_bare.spice] status output
    list $status [string match "*usage:*" $output]
} -result {1 1}

test cac-2.10 {a design file without the kit's name fails} -body {
    lassign [cac -design tests/cases/cac_nokit_design.tcl tests/cases/cac_core_bare.spice] status output
    list $status [string match "*key 'kit' is missing*" $output]
} -result {1 1}

test cac-2.9 {an unknown option fails} -body {
    lassign [cac -corner ss tests/cases/cac_core_bare.spice] status output
    list $status [string match "*unknown option -corner*" $output]
} -result {1 1}

cleanupTests
