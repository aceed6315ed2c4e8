package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/lib/dictfile.tcl
source sizing/lib/gatepath.tcl
set wire [dict get [dictfile::read sizing/tech/sg13_kit.tcl] wire]
file mkdir build/tests
tcltest::configure -tmpdir build/tests

# The exit status and the output, stderr included
proc gatepath {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] sizing/gatepath.tcl {*}$args 2>@1} output]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+) " $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# A copy of a case with a part or a key changed, in a file of its own
proc variant {name script} {
    set path [file join [tcltest::temporaryDirectory] $name.tcl]
    set case [dictfile::read tests/cases/gatepath_core.tcl]
    set case [apply [list case $script] $case]
    set channel [open $path w]
    dict for {key value} $case {
        puts $channel [list $key $value]
    }
    close $channel
    return $path
}

# HAND FIGURES
# The stack's bus of tests/cases/gatepath_core.tcl: 136.08 um of Metal1 13.31 um wide beside
# Metal2 13.15 um wide, 13.31 / 0.110 + 13.15 / 0.088 = 270.43 um/ohm, so 0.50320 ohm end to end,
# a third of it for a bus that gives its current out evenly (0.16773 ohm), and a quarter of that
# a side, since the four units' paths stand side by side: 0.041933 ohm.
test gatepath-1.1 {the stack's bus against the hand figure} -body {
    set side [gatepath::side $wire [dictfile::read tests/cases/gatepath_core.tcl] INP]
    format %.5f [dict get $side unit.bus]
} -result 0.04193

# Taps at 0, 10, 20 and 30 um fed at 15 um on 1 um of TopMetal1 (0.018 ohm/um): 5 um at half
# the current and 10 um at a quarter on each side, 0.018 x (2 x 5 x 0.25 + 2 x 10 x 0.0625) =
# 0.0675 ohm, whatever the order the taps are listed in.
test gatepath-1.2 {lumped taps on a bus fed between them, in both orders} -body {
    set pieces {{-5 35 {m6 1}}}
    list [format %.5f [gatepath::bus $wire $pieces {0 10 20 30} 15]] \
        [format %.5f [gatepath::bus $wire $pieces {30 20 10 0} 15]]
} -result {0.06750 0.06750}

# Fed at the end: 10 um at the whole current, 10 um at half, 10 um at a quarter, with a second
# layer (TopMetal2, 0.011 ohm/um at 1 um) over the first 10 um only.
test gatepath-1.3 {a bus fed at its end with a second layer over part of it} -body {
    set pieces {{0 30 {m6 1}} {0 10 {m7 1}}}
    set first [expr {10.0 / (1 / 0.018 + 1 / 0.011)}]
    set hand [expr {$first * 0.75 * 0.75 + 10 * 0.018 * 0.25 + 10 * 0.018 * 0.0625}]
    expr {abs([gatepath::bus $wire $pieces {10 20 30 0} 0] - $hand) < 1e-9}
} -result 1

# BOUND
test gatepath-2.1 {a side just past the bound is reported and fails, one just inside passes} -body {
    lassign [gatepath tests/cases/gatepath_core.tcl 1] - output
    set worst [expr {max([figure $output rgate_inp_ohm], [figure $output rgate_inn_ohm])}]
    lassign [gatepath tests/cases/gatepath_core.tcl [expr {$worst - 0.0002}]] past past_output
    lassign [gatepath tests/cases/gatepath_core.tcl [expr {$worst + 0.0002}]] within
    list $past [regexp {past the bound} $past_output] $within
} -result {1 1 0}

test gatepath-2.2 {the worse side fails the bound whichever side it is} -body {
    set swapped [variant swapped {
        dict replace $case INP [dict get $case INN] INN [dict get $case INP]
    }]
    lassign [gatepath tests/cases/gatepath_core.tcl 1] - output
    set inp [figure $output rgate_inp_ohm]
    set inn [figure $output rgate_inn_ohm]
    set between [expr {($inp + $inn) / 2}]
    lassign [gatepath tests/cases/gatepath_core.tcl $between] first
    lassign [gatepath $swapped $between] second second_output
    list [expr {$inp != $inn}] $first $second [figure $second_output rgate_inn_ohm]
} -result [list 1 1 1 [figure [lindex [gatepath tests/cases/gatepath_core.tcl 1] 1] rgate_inp_ohm]]

test gatepath-2.3 {the design file's bound is used when none is given} -body {
    lassign [gatepath tests/cases/gatepath_core.tcl] status output
    list $status [regexp {bound 0.2500} $output]
} -result {0 1}

# BAD INPUT
test gatepath-3.1 {a missing gate path file fails} -body {
    lassign [gatepath tests/cases/no_such_gatepath.tcl 1] status output
    list $status [string match "*missing*" $output]
} -result {2 1}

test gatepath-3.2 {a part of unknown kind fails} -body {
    set path [variant unknown_kind {
        dict set case INP unit [linsert [dict get $case INP unit] 0 {wide sheet 10 {m2 1}}]
        return $case
    }]
    lassign [gatepath $path 1] status output
    list $status [string match "*unknown kind 'sheet'*" $output]
} -result {2 1}

test gatepath-3.3 {a bus with no metal where it carries current fails} -body {
    set path [variant bus_gap {
        set core [dict get $case INN core]
        set bus [lindex $core 1]
        lset bus 2 {{-119.33 300 {m7 24.0}} {400 1379.99 {m7 24.0}}}
        dict set case INN core [lreplace $core 1 1 $bus]
        return $case
    }]
    lassign [gatepath $path 1] status output
    list $status [string match "*no metal from*" $output]
} -result {2 1}

test gatepath-3.4 {a width that is not a positive number fails} -body {
    set path [variant bad_width {
        dict set case INP unit [linsert [dict get $case INP unit] 0 {odd line 10 {m2 -1}}]
        return $case
    }]
    lassign [gatepath $path 1] status output
    list $status [string match "*not a positive number*" $output]
} -result {2 1}

test gatepath-3.5 {a side that is missing fails} -body {
    set path [variant one_side {dict remove $case INN}]
    lassign [gatepath $path 1] status output
    list $status [string match "*no side INN*" $output]
} -result {2 1}

test gatepath-3.6 {a layer the kit has no sheet resistance for fails} -body {
    set path [variant bad_layer {
        dict set case INP unit [linsert [dict get $case INP unit] 0 {odd line 10 {m9 1}}]
        return $case
    }]
    lassign [gatepath $path 1] status output
    list $status [string match "*no sheet resistance for 'm9'*" $output]
} -result {2 1}

# SECOND SIMULATION
# With INP and INN in series in the differential loop, the real part of the input impedance falls
# by both sides' effective resistance when their pieces are joined. The tool's sum must lie within
# 25 % of that drop, which a factor of 2 or a side left out would break.
test gatepath-4.1 {both sides' gate path against the rc study's input impedance} -body {
    set study [dictfile::read tests/cases/rc_gate_z.txt]
    set drop [expr {[dict get $study zin_re_rc_ohm] - [dict get $study zin_re_joined_ohm]}]
    set case [dictfile::read tests/cases/gatepath_core.tcl]
    set tool [expr {[dict get [gatepath::side $wire $case INP] total] + [dict get [gatepath::side $wire $case INN] total]}]
    list [format %.3f $drop] [format %.3f $tool] [expr {abs($tool / $drop - 1) <= 0.25}]
} -result {0.440 0.399 1}

foreach name {swapped unknown_kind bus_gap bad_width one_side bad_layer} {
    file delete [file join [tcltest::temporaryDirectory] $name.tcl]
}
cleanupTests
