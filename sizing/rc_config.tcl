#!/usr/bin/env tclsh
# usage: tclsh sizing/rc_config.tcl CONFIG ?BENCH ...? > OUT
# Writes the configuration with parasitics "rc" in place of "c", leaving out the named benches,
# for make rc-study, with patience = 3 after its include line: the rc psat run at tt took past its
# 40 minutes beside a CI run (commit e46cd47). Stops when the configuration has no parasitics "c" line or lacks a bench named.

proc main {argv} {
    if {[llength $argv] < 1} {
        error "usage: tclsh sizing/rc_config.tcl CONFIG ?BENCH ...?"
    }
    set drop [lrange $argv 1 end]
    set channel [open [lindex $argv 0]]
    set lines [split [read $channel] \n]
    close $channel

    set blocks {}
    set block {}
    foreach line $lines {
        if {[regexp {^\[\[?[a-z]} $line] && [llength $block] > 0} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block

    set out {}
    set switched 0
    set dropped {}
    set included 0
    foreach block $blocks {
        set name {}
        if {[lindex $block 0] eq {[[bench]]}} {
            foreach line $block {
                regexp {^name = "([^"]+)"$} $line -> name
            }
        }
        if {$name ne {} && $name in $drop} {
            lappend dropped $name
            # the comments after the bench's blank line head the next section
            set blank [lsearch -exact $block {}]
            set block [expr {$blank < 0 ? {} : [lrange $block [expr {$blank + 1}] end]}]
        }
        foreach line $block {
            if {$line eq {parasitics = "c"}} {
                set line {parasitics = "rc"}
                incr switched
            }
            lappend out $line
            if {!$included && [string match {include = *} $line]} {
                lappend out {patience = 3}
                incr included
            }
        }
    }
    if {$switched != 1} {
        error "[lindex $argv 0]: $switched lines read 'parasitics = \"c\"', not one"
    }
    if {!$included} {
        error "[lindex $argv 0]: no include line"
    }
    foreach name $drop {
        if {$name ni $dropped} {
            error "[lindex $argv 0]: no bench named '$name'"
        }
    }
    puts -nonewline [join $out \n]
}

if {[catch {main $argv} message]} {
    puts stderr "rc_config: $message"
    exit 1
}
