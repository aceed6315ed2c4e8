#!/usr/bin/env tclsh
# usage: tclsh sizing/core_cac.tcl ?-design FILE? ?-out DIR? NETLIST ?NETLIST?
# Capacitance of DP1 and INP of pa_core at 2.4 GHz by .ac, unit 1 on and the others off, every
# other port AC-grounded. Given two netlists (the core without fill, then with it), it prints
# the second less the first.

set here [file dirname [file normalize [info script]]]
source [file join $here lib dictfile.tcl]
source [file join $here lib options.tcl]
source [file join $here lib acdeck.tcl]

namespace eval cac {
    variable frequency 2.4e9
    variable ports {INP INN IBIAS EN1 EN2 EN3 EN4 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VDD VSS}
    variable driven {DP1 INP}
    variable bias {INP 0.5 INN 0.5 IBIAS 0.5 EN1 1.2 EN2 0 EN3 0 EN4 0 DP1 1.2 DN1 1.2 DP2 1.2
        DN2 1.2 DP3 1.2 DN3 1.2 DP4 1.2 DN4 1.2 VDD 1.2 VSS 0}
}

# NETLIST
# Port order of the pa_core subcircuit and the kit libraries its instances need
proc cac::netlist {path} {
    variable ports
    lassign [acdeck::netlist $path pa_core $ports {} extracted] order needed
    return [list $order $needed]
}

# One .ac a driven port, each with the others AC-grounded
proc cac::deck {path order needed} {
    variable bias
    variable driven
    variable frequency
    set lines [list "* pa_core port capacitance, [file tail $path]"]
    foreach library $needed {
        lappend lines ".lib $library"
    }
    lappend lines ".include [file normalize $path]" "xdut $order pa_core"
    dict for {port volts} $bias {
        lappend lines "v[string tolower $port] $port 0 dc $volts ac 0"
    }
    set omega "(2*pi*$frequency)"
    lappend lines .control
    set previous {}
    foreach port $driven {
        set source v[string tolower $port]
        if {$previous ne {}} {
            lappend lines "alter @$previous\[acmag\] = 0"
        }
        lappend lines "alter @$source\[acmag\] = 1" \
            "ac lin 1 $frequency $frequency" \
            "let c = -imag(i($source))/$omega" \
            "echo \"cac $port \$&c\""
        set previous $source
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# RESULTS
# Capacitance in farads of each driven port from an ngspice log
proc cac::parse {path output} {
    variable driven
    return [acdeck::parse $path $output cac $driven]
}

proc cac::report {names results} {
    variable driven
    set lines [list [format "%-40s %12s %12s" netlist {*}$driven]]
    foreach name $names result $results {
        set cells [lmap port $driven {format "%9.1f fF" [expr {[dict get $result $port] * 1e15}]}]
        lappend lines [format "%-40s %12s %12s" $name {*}$cells]
    }
    if {[llength $results] == 2} {
        lassign $results first second
        set cells [lmap port $driven {
            format "%+9.1f fF" [expr {([dict get $second $port] - [dict get $first $port]) * 1e15}]
        }]
        lappend lines [format "%-40s %12s %12s" "second less first" {*}$cells]
    }
    return [join $lines \n]
}

proc cac::main {arguments} {
    global env
    set folder [options::value $arguments -out build/cac]
    set design_path [options::value $arguments -design design/pa_core.tcl]
    foreach option {-out -design} {
        set index [lsearch -exact $arguments $option]
        if {$index >= 0} {
            set arguments [lreplace $arguments $index [expr {$index + 1}]]
        }
    }
    foreach argument $arguments {
        if {[string match -* $argument]} {
            error "unknown option $argument"
        }
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: core_cac.tcl ?-design FILE? ?-out DIR? NETLIST ?NETLIST?"
    }
    set design [dictfile::read $design_path]
    if {![dict exists $design kit]} {
        error "$design_path: key 'kit' is missing"
    }
    set env(PDK) [dict get $design kit]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set results {}
    set count 0
    foreach path $arguments {
        lassign [netlist $path] order needed
        lassign [acdeck::simulate $folder netlist[incr count] [deck $path $order $needed]] log output
        lappend results [parse $log $output]
    }
    puts [report $arguments $results]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cac::main $argv} status]} {
        puts stderr "cac: $status"
        exit 1
    }
    exit $status
}
