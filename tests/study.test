package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The exit status and the output, stderr included
proc run {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    return [list $status $output]
}

# JOINED PIECES
test study-1.1 {joining INP drops the three elements left on INP alone and keeps the rest} -body {
    lassign [run sizing/join_pieces.tcl tests/cases/join_pieces.spice INP] status output
    list $status [regexp -all -line {^[RC]\S* } $output] [regexp {INP__} $output] \
        [regexp -line {^R2 INP g1 0.1$} $output] [regexp -line {^C0 INP VSS 1f$} $output] \
        [regexp {INP: 3 elements dropped} $output] [regexp -line {^X0 d g1 VSS__1 VSS__1 sg13_lv_nmos w=1u l=0.13u$} $output]
} -result {0 3 0 1 1 1 1}

test study-1.2 {joining VSS also renames the device's pieces} -body {
    lassign [run sizing/join_pieces.tcl tests/cases/join_pieces.spice INP VSS] status output
    list $status [regexp -line {^X0 d g1 VSS VSS sg13_lv_nmos} $output] [regexp {VSS: 1 elements dropped} $output]
} -result {0 1 1}

test study-1.3 {a net with no pieces fails} -body {
    lassign [run sizing/join_pieces.tcl tests/cases/join_pieces.spice DP1] status output
    list $status [string match "*DP1 has no pieces*" $output]
} -result {1 1}

test study-1.4 {a missing netlist fails} -body {
    lassign [run sizing/join_pieces.tcl tests/cases/no_such.spice INP] status output
    list $status [string match "*missing*" $output]
} -result {1 1}

test study-1.5 {a netlist with no subcircuit fails} -body {
    lassign [run sizing/join_pieces.tcl tests/cases/gatepath_core.tcl INP] status output
    list $status [string match "*no .subckt*" $output]
} -result {1 1}

# RC CONFIGURATION
test study-2.1 {the rc study's configuration switches parasitics and leaves the two-tone bench out} -body {
    lassign [run sizing/rc_config.tcl signoff/pa_core.toml twotone] status output
    list $status [regexp -line {^parasitics = "rc"$} $output] [regexp -line {^parasitics = "c"$} $output] \
        [regexp {twotone} $output] [regexp -all -line {^\[\[bench\]\]$} $output] \
        [regexp -line {^patience = 3$} $output]
} -result {0 1 0 0 4 1}

test study-2.2 {a bench that the configuration lacks fails} -body {
    lassign [run sizing/rc_config.tcl signoff/pa_core.toml nokit] status output
    list $status [string match "*no bench named 'nokit'*" $output]
} -result {1 1}

test study-2.3 {a configuration without parasitics "c" fails} -body {
    lassign [run sizing/rc_config.tcl signoff/pa_unit.toml] status output
    list $status [string match "*0 lines read*" $output]
} -result {1 1}

test study-2.4 {a configuration without an include line fails} -body {
    lassign [run sizing/rc_config.tcl tests/cases/rc_config_noinclude.toml] status output
    list $status [string match "*no include line*" $output]
} -result {1 1}

cleanupTests
