#!/usr/bin/env tclsh
# usage: tclsh sizing/join_pieces.tcl NETLIST NET ?NET ...? > OUT
# Joins every piece of each named net (NET__*, as an rc extraction names them) to the net itself,
# dropping each resistor and capacitor left with both ends on one net, so a bench on the output
# sees that net without its wiring resistance. Stops when a named net has no pieces.

proc join_pieces {text nets} {
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^\.subckt\s} $text]} {
        error "no .subckt in the netlist"
    }
    set pieces [dict create]
    set dropped [dict create]
    foreach net $nets {
        dict set pieces $net 0
        dict set dropped $net 0
    }
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^[*.]} $line] || [string trim $line] eq {}} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set joined {}
        foreach field $fields {
            foreach net $nets {
                if {[string match "${net}__*" $field]} {
                    dict incr pieces $net
                    set field $net
                    break
                }
            }
            lappend joined $field
        }
        set kind [string tolower [string index $line 0]]
        if {($kind eq "r" || $kind eq "c") && [llength $joined] >= 4
                && [lindex $joined 1] eq [lindex $joined 2] && [lindex $joined 1] in $nets} {
            dict incr dropped [lindex $joined 1]
            continue
        }
        lappend out [join $joined]
    }
    foreach net $nets {
        if {[dict get $pieces $net] == 0} {
            error "net $net has no pieces (${net}__*) in the netlist"
        }
    }
    return [list [join $out \n] $dropped]
}

proc main {argv} {
    if {[llength $argv] < 2} {
        error "usage: tclsh sizing/join_pieces.tcl NETLIST NET ?NET ...?"
    }
    set path [lindex $argv 0]
    if {![file readable $path]} {
        error "$path: netlist is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [join_pieces $text [lrange $argv 1 end]] joined dropped
    puts $joined
    dict for {net count} $dropped {
        puts stderr "join_pieces: $net: $count elements dropped"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "join_pieces: $message"
        exit 1
    }
}
