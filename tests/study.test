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


# STACK DECK
# By hand: 10 mA a drain in antiphase into 14.7 ohm a side at resonance gives 0.294 V across the
# pair, 0.294^2 / (2 * 29.4 ohm) = 1.470 mW, 1.673 dBm
proc stack_deck {netlist folder} {
    global env
    file delete -force $folder
    file mkdir $folder
    file copy [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit] $folder
    set channel [open benches/study/stack_gm.sp r]
    set text [string map [list {$NETLIST} [file normalize $netlist]] [read $channel]]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output
    cd $here
    return $output
}

test study-3.1 {the stack deck's output power against the hand figure} -body {
    set output [stack_deck tests/cases/stack_gm_stub.spice build/tests/stack_gm]
    if {![regexp -line {^stack pout_dbm (\S+) idd_ma (\S+)$} $output - pout idd]} {
        error "no stack line: $output"
    }
    list [expr {abs($pout - 1.673) < 0.1}] [expr {abs($idd) < 0.1}]
} -result {1 1}

test study-3.2 {a missing stack netlist prints no figure} -body {
    set output [stack_deck tests/cases/no_such.spice build/tests/stack_gm_missing]
    regexp -line {^stack pout_dbm} $output
} -result 0

# EN-EDGE DECK
# The deck's control block on stand-in probes: 2 periods to the first edge and 4 a window, a
# drain-source peak of 1.6 V in the third window and 1.7 V in the fifth, on the units given, and
# X of unit 3 down to -0.4 V in the second window
proc edge_mock {folder high low {drop {}}} {
    set period [expr {1 / 2.4e9}]
    set pulse {{base peak window} {
        set time [expr {(2 + 4 * $window + 2) / 2.4e9}]
        set quarter [expr {1 / 9.6e9}]
        return "pwl(0 $base [expr {$time - $quarter}] $base $time $peak [expr {$time + $quarter}] $base)"
    }}
    set lines [list "EN-edge deck on stand-in probes" "vfc fc 0 2.4e9" "vsettle settle 0 2" \
        "vwindow window 0 4" "vdd vdd 0 1.2"]
    for {set unit 1} {$unit <= 4} {incr unit} {
        set vds 1.0
        if {$unit == $low} {set vds [apply $pulse 1.0 1.6 2]}
        if {$unit == $high} {set vds [apply $pulse 1.0 1.7 4]}
        lappend lines "vds$unit vds_u$unit 0 $vds" "vgd$unit vgd_u$unit 0 0.9"
        if {"vsw_u$unit" ne $drop} {
            lappend lines "vsw$unit vsw_u$unit 0 0.8"
        }
        lappend lines "vxl$unit xlow_u$unit 0 [expr {$unit == 3 ? [apply $pulse 0.1 -0.4 1] : 0.1}]"
    }
    set channel [open benches/study/en_edge.sp r]
    set text [read $channel]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder mock.sp] w]
    puts $channel "[join $lines \n]\n[string range $text [string first .control $text] end]"
    close $channel
    catch {exec env OMP_NUM_THREADS=1 ngspice -b [file join $folder mock.sp] 2>@1} output
    return $output
}

proc edge_figures {output} {
    lmap name {vds_peak_2to1_v vds_peak_2to3_v en_vds_peak_v x_min_3to2_v en_x_min_v en_vsw_peak_v} {
        if {![regexp -line "^$name = (\\S+)\$" $output - value]} {
            error "no $name: $output"
        }
        set value
    }
}

test study-4.1 {each peak falls in its own window and the largest is the run's} -body {
    edge_figures [edge_mock build/tests/en_edge_a 2 1]
} -result {1.6 1.7 1.7 -0.4 -0.4 0.8}

test study-4.2 {the same peaks on the other units give the same figures} -body {
    edge_figures [edge_mock build/tests/en_edge_b 1 2]
} -result {1.6 1.7 1.7 -0.4 -0.4 0.8}

test study-4.3 {a missing probe leaves an error line, which make en-edges stops on} -body {
    regexp -line {^Error} [edge_mock build/tests/en_edge_c 2 1 vsw_u4]
} -result 1

cleanupTests
