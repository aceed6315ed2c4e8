#!/usr/bin/env tclsh
# usage: tclsh sizing/gatepath.tcl ?GATEPATH? ?BOUND_OHM?
# Effective series resistance of each side's gate path from the drawn widths and lengths
# (build/layout/pa_core.gatepath.tcl) and the kit's wire table, part by part. Exits 1 when a side
# lies past the bound, by default the design file's rgate_max_ohm.
set here [file dirname [file normalize [info script]]]
foreach library {dictfile gatepath} {
    source [file join $here lib $library.tcl]
}

proc main {argv} {
    global here
    set path [lindex [concat $argv build/layout/pa_core.gatepath.tcl] 0]
    if {[llength $argv] > 1} {
        set bound [lindex $argv 1]
    } else {
        set design [dictfile::read [file join $here .. design pa_core.tcl]]
        if {![dict exists $design rgate_max_ohm]} {
            error "design/pa_core.tcl has no rgate_max_ohm"
        }
        set bound [dict get $design rgate_max_ohm]
    }
    if {![string is double -strict $bound] || $bound <= 0} {
        error "the bound '$bound' is not a positive resistance"
    }
    if {![file readable $path]} {
        error "$path: gate path file is missing"
    }
    set gate [dictfile::read $path]
    set wire [dict get [dictfile::read [file join $here tech sg13_kit.tcl]] wire]
    set past {}
    set results [dict create]
    foreach side {INP INN} {
        dict set results $side [gatepath::side $wire $gate $side]
    }
    puts [format "%-20s %10s %10s" part INP INN]
    foreach name [dict keys [dict get $results INP]] {
        if {$name eq "total" || ![dict exists $results INN $name]} continue
        puts [format "%-20s %10.4f %10.4f" $name [dict get $results INP $name] [dict get $results INN $name]]
    }
    foreach side {INP INN} {
        dict for {name r} [dict get $results $side] {
            if {$name ne "total" && ![dict exists $results [expr {$side eq "INP" ? "INN" : "INP"}] $name]} {
                puts [format "%-20s %s %.4f" $name $side $r]
            }
        }
    }
    foreach side {INP INN} {
        set total [dict get $results $side total]
        set verdict [expr {$total > $bound ? "past the bound" : "within the bound"}]
        puts [format "rgate_%s_ohm = %.4f (bound %.4f): %s" [string tolower $side] $total $bound $verdict]
        if {$total > $bound} {
            lappend past $side
        }
    }
    if {[llength $past] > 0} {
        exit 1
    }
}

if {[catch {main $argv} message]} {
    puts stderr "gatepath: $message"
    exit 2
}
