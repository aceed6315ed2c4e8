package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach library {dictfile geometry} {
    source sizing/lib/$library.tcl
}

proc junctions {path} {
    set result {}
    dict for {device figures} [geometry::junctions [dictfile::read $path]] {
        lappend result $device [lmap {key value} $figures {format %s=%.6g $key $value}]
    }
    return $result
}

# MAGIC FIGURES
# Both cases were tiled by layout/pa_stack.tcl and extracted by signoff extract with Magic 8.3.
# Magic splits a region's area and whole perimeter equally between the devices beside it.
test geometry-1.1 {m2 four times narrower than m1, against the extracted junctions} -body {
    junctions tests/cases/stack_small.params.tcl
} -result {m1_end {ad=0.2475 as=0.76 pd=2.3 ps=4.76} m1 {ad=0.2475 as=0.38 pd=2.3 ps=2.38} m2 {ad=0.095 as=0.2475 pd=0.88 ps=2.3}}

test geometry-1.2 {m2 three times wider than m1 with three contact columns, against the extracted junctions} -body {
    junctions tests/cases/stack_wide.params.tcl
} -result {m1_end {ad=0.38 as=1.06 pd=3.3 ps=4.12} m1 {ad=0.38 as=0.53 pd=3.3 ps=2.06} m2 {ad=1.59 as=0.38 pd=4.06 ps=3.3}}

# DRAWN DIMENSIONS
test geometry-2.1 {pitch, strip and junction of the small case} -body {
    set drawn [geometry::stack [dictfile::read tests/cases/stack_small.params.tcl]]
    lmap key {c half pitch junction step metal1 metal5} {dict get $drawn $key}
} -result {380 940 1880 300 70 500 620}

test geometry-2.2 {a finger too narrow for a contact names its key} -body {
    set params [dictfile::read tests/cases/stack_small.params.tcl]
    geometry::stack [dict replace $params m2_wf_um 0.295 m2_w_um 1.18]
} -returnCodes error -result {m2_wf_um of 0.295 um is under the 0.3 um that a contact needs}

# SWITCH ROWS
test geometry-3.1 {the design's 498 fingers stand in three rows of 166} -body {
    geometry::switch_rows 498
} -result 3

test geometry-3.2 {170 fingers fit one row, 172 take two} -body {
    list [geometry::switch_rows 170] [geometry::switch_rows 172]
} -result {1 2}

test geometry-3.3 {an odd count has no even split} -body {
    geometry::switch_rows 499
} -returnCodes error -result {no even split of 499 switch fingers into rows of at most 170}

test geometry-3.4 {a switch that needs 586 fingers draws four rows of 148} -body {
    set fingers [geometry::switch_fingers 586]
    list $fingers [geometry::switch_rows $fingers]
} -result {592 4}

test geometry-3.5 {498 and 170 fingers are drawn as they are} -body {
    list [geometry::switch_fingers 498] [geometry::switch_fingers 170] [geometry::switch_fingers 171]
} -result {498 170 172}

cleanupTests
