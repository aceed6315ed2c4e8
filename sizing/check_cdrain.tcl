#!/usr/bin/env tclsh
# usage: tclsh sizing/check_cdrain.tcl ?-schematic NETLIST? ?-extracted NETLIST? ?-design FILE? ?-out DIR?

set here [file dirname [file normalize [info script]]]
source [file join $here lib dictfile.tcl]
source [file join $here lib options.tcl]
source [file join $here lib acdeck.tcl]

namespace eval cdrain {
    variable tolerance 0.05
    variable frequency 2.4e9
    variable ports {INP INN DP DN CG VSS}
    variable optional {VDD}
    variable bias {INP 0.5 INN 0.5 DP 1.2 DN 1.2 CG 1.2 VDD 1.2 VSS 0}
}

# NETLIST
# Port order of the pa_stack subcircuit and the kit libraries its instances need
proc cdrain::netlist {path what} {
    variable ports
    variable optional
    lassign [acdeck::netlist $path pa_stack $ports $optional $what] order needed devices
    if {$devices == 0} {
        error "$path: the $what netlist holds no devices"
    }
    return [list $order $needed]
}

# Drives DP with DN AC-grounded, then the other way round
proc cdrain::deck {path what order needed} {
    variable bias
    variable frequency
    set lines [list "* pa_stack drain capacitance, $what netlist"]
    foreach library $needed {
        lappend lines ".lib $library"
    }
    lappend lines ".include [file normalize $path]" "xdut $order pa_stack"
    dict for {port volts} $bias {
        set line "v[string tolower $port] $port 0 dc $volts"
        switch -- $port {
            DP {append line " ac 1"}
            DN {append line " ac 0"}
        }
        lappend lines $line
    }
    set omega "(2*pi*$frequency)"
    lappend lines .control \
        "ac lin 1 $frequency $frequency" \
        "let cdp = -imag(i(vdp))/$omega" \
        {echo "cdrain DP $&cdp"} \
        {alter @vdp[acmag] = 0} \
        {alter @vdn[acmag] = 1} \
        "ac lin 1 $frequency $frequency" \
        "let cdn = -imag(i(vdn))/$omega" \
        {echo "cdrain DN $&cdn"} \
        .endc .end
    return "[join $lines \n]\n"
}

proc cdrain::simulate {folder name text} {
    return [acdeck::simulate $folder $name $text]
}

# RESULTS
# Drain capacitance in farads of DP and DN from an ngspice log
proc cdrain::parse {path output} {
    return [acdeck::parse $path $output cdrain {DP DN}]
}

proc cdrain::larger {result} {
    if {[dict get $result DN] > [dict get $result DP]} {
        return [list DN [dict get $result DN]]
    }
    return [list DP [dict get $result DP]]
}

# Schematic plus cwire against the extracted unit, the larger drain of each
proc cdrain::judge {schematic extracted cwire_ff} {
    variable tolerance
    lassign [larger $schematic] schematic_side schematic_f
    lassign [larger $extracted] extracted_side extracted_f
    set predicted [expr {$schematic_f + $cwire_ff * 1e-15}]
    set error [expr {$predicted / $extracted_f - 1.0}]
    return [dict create schematic_side $schematic_side schematic_ff [expr {$schematic_f * 1e15}] \
        extracted_side $extracted_side extracted_ff [expr {$extracted_f * 1e15}] \
        cwire_ff $cwire_ff predicted_ff [expr {$predicted * 1e15}] \
        difference_ff [expr {($extracted_f - $schematic_f) * 1e15}] \
        error $error pass [expr {abs($error) <= $tolerance}]]
}

proc cdrain::report {schematic extracted verdict design} {
    variable tolerance
    set lines [list [format "%-20s %10s %10s" "drain capacitance" DP DN]]
    foreach {name result} [list schematic $schematic extracted $extracted] {
        lappend lines [format "%-20s %7.1f fF %7.1f fF" $name \
            [expr {[dict get $result DP] * 1e15}] [expr {[dict get $result DN] * 1e15}]]
    }
    dict with verdict {
        lappend lines \
            [format "schematic (%s) %.1f fF + cwire %.1f fF (cwire_stack_ff of %s at this width) = %.1f fF" \
                $schematic_side $schematic_ff $cwire_ff $design $predicted_ff] \
            [format "extracted (%s) %.1f fF, error %+.2f %%, bound %.0f %%" \
                $extracted_side $extracted_ff [expr {100.0 * $error}] [expr {100.0 * $tolerance}]] \
            [format "extracted less schematic: %.1f fF" $difference_ff]
    }
    return [join $lines \n]
}

proc cdrain::main {arguments} {
    global env
    foreach argument $arguments {
        if {[string match -* $argument] && $argument ni {-schematic -extracted -design -params -out}} {
            error "unknown option $argument"
        }
    }
    set schematic_path [options::value $arguments -schematic build/netlist/pa_stack.spice]
    set extracted_path [options::value $arguments -extracted build/extracted/pa_stack.spice]
    set design_path [options::value $arguments -design design/pa_core.tcl]
    set params_path [options::value $arguments -params build/sizing/pa_core.params.tcl]
    set folder [options::value $arguments -out build/cdrain]

    # INPUTS
    set design [dictfile::read $design_path]
    set cwire_ff [dictfile::number $design_path $design cwire_stack_ff]

    # The stack's own Cwire comes from one layout, so it is scaled to the width being drawn, as
    # the sizing tool scales the unit's.
    set params [dictfile::read $params_path]
    set width [dictfile::number $params_path $params m2_w_um]
    set reference [dictfile::number $design_path $design cwire_stack_width_um]
    set cwire_ff [expr {$cwire_ff * $width / $reference}]
    if {![dict exists $design kit]} {
        error "$design_path: key 'kit' is missing"
    }
    lassign [netlist $schematic_path schematic] schematic_order schematic_needed
    lassign [netlist $extracted_path extracted] extracted_order extracted_needed
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) [dict get $design kit]
    set env(OMP_NUM_THREADS) 1

    # RUNS
    foreach what {schematic extracted} {
        set text [deck [set ${what}_path] $what [set ${what}_order] [set ${what}_needed]]
        lassign [simulate $folder $what $text] log output
        set $what [parse $log $output]
    }

    set verdict [judge $schematic $extracted $cwire_ff]
    puts [report $schematic $extracted $verdict $design_path]
    if {![dict get $verdict pass]} {
        puts "cdrain: FAIL"
        return 1
    }
    puts "cdrain: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cdrain::main $argv} status]} {
        puts stderr "cdrain: $status"
        exit 1
    }
    exit $status
}
