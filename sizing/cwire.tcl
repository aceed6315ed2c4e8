#!/usr/bin/env tclsh
# usage: tclsh sizing/cwire.tcl NETLIST ?NET ...?
# Sums the wiring capacitance that touches each named net (default DP DN) in an extracted netlist,
# pieces such as DP__1 included, and prints the largest as cwire_ff.

proc spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?(f)?$} $text -> number suffix -]} {
        set value $number
        if {$suffix ne {}} {
            set value [expr {$number * [dict get $scale [string tolower $suffix]]}]
        }
        return $value
    }
    error "unreadable value '$text'"
}

proc net_of {node nets} {
    foreach net $nets {
        if {$node eq $net || [string match "${net}__*" $node]} {
            return $net
        }
    }
    return {}
}

proc cwire {path nets} {
    if {![file readable $path]} {
        error "$path: extracted netlist is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    if {![regexp -line {^\.subckt\s} $text]} {
        error "$path: no .subckt in the extracted netlist"
    }
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path:$number: capacitor line without a value: '$line'"
        }
        lassign $fields name first second value
        if {[catch {spice_value $value} farads]} {
            error "$path:$number: $farads"
        }
        set one [net_of $first $nets]
        set other [net_of $second $nets]
        if {$one ne {} && $one eq $other} continue
        foreach net [list $one $other] {
            if {$net ne {}} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
                dict set seen $net 1
            }
        }
    }
    foreach net $nets {
        if {![dict exists $seen $net]} {
            error "$path: no wiring capacitance touches net $net"
        }
    }
    return $totals
}

proc main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh sizing/cwire.tcl NETLIST ?NET ...?"
    }
    set nets [lrange $arguments 1 end]
    if {[llength $nets] == 0} {
        set nets {DP DN}
    }
    set totals [cwire [lindex $arguments 0] $nets]
    set largest 0.0
    dict for {net farads} $totals {
        puts [format "cwire_%s_ff = %.4g" $net [expr {$farads * 1e15}]]
        set largest [expr {max($largest, $farads)}]
    }
    puts [format "cwire_ff = %.4g" [expr {$largest * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "cwire: $message"
        exit 1
    }
}
