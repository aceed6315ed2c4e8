package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc cwire {args} {
    set status [catch {exec [info nameofexecutable] sizing/cwire.tcl {*}$args} output]
    return [list $status $output]
}

proc figure {output name} {
    regexp -line "^$name = (\\S+)$" $output -> value
    return $value
}

# SUMS
test cwire-1.1 {each net sums its pieces and its coupling, and the larger drain is taken} -body {
    lassign [cwire tests/cases/cwire_pair.spice] status output
    list $status [figure $output cwire_DP_ff] [figure $output cwire_DN_ff] [figure $output cwire_ff]
} -result {0 3 5 5}

test cwire-1.2 {the same pieces with the nets exchanged still give the larger drain} -body {
    lassign [cwire tests/cases/cwire_pair_swapped.spice] status output
    list $status [figure $output cwire_DP_ff] [figure $output cwire_DN_ff] [figure $output cwire_ff]
} -result {0 5 3 5}

# BAD INPUT
test cwire-2.1 {a missing netlist fails} -body {
    lassign [cwire tests/cases/no_such_netlist.spice] status output
    list $status [string match "*missing*" $output]
} -result {1 1}

test cwire-2.2 {an unreadable capacitor value fails} -body {
    lassign [cwire tests/cases/cwire_garbled.spice] status output
    list $status [string match "*cwire_garbled.spice:4:*1..5f*" $output]
} -result {1 1}

test cwire-2.3 {a drain that no capacitor touches fails} -body {
    lassign [cwire tests/cases/cwire_no_dn.spice] status output
    list $status [string match "*net DN*" $output]
} -result {1 1}

test cwire-2.4 {a file without a subcircuit fails} -body {
    lassign [cwire tests/cases/cwire_strap.toml DP] status output
    list $status [string match "*no .subckt*" $output]
} -result {1 1}

# HAND FIGURE
# A 100 um x 3 um TopMetal2 strap over substrate, with the Magic extraction figures of the kit
# for metal7: 3.233 aF/um2 of area and 31.175 aF/um of perimeter, gives 7.392 fF.
test cwire-3.1 {an extracted strap against the hand figure} -body {
    exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        tests/cases/cwire_strap.tcl >& /dev/null
    file delete build/extracted/cwire_strap.spice
    exec signoff extract tests/cases/cwire_strap.toml cwire_strap
    lassign [cwire build/extracted/cwire_strap.spice DP] status output
    set hand [expr {(300 * 3.233 + 206 * 31.175) / 1000.0}]
    list $status [expr {abs([figure $output cwire_ff] / $hand - 1.0) < 0.05}]
} -result {0 1}

cleanupTests
