package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/check_hand.tcl
source sizing/lib/handcheck.tcl

proc check {args} {
    set status [catch {exec [info nameofexecutable] sizing/check_hand.tcl {*}$args} output]
    return [list $status $output]
}

# Figures that agree everywhere, then one changed
proc agreed {} {
    return [dict create iq_ma 60.0 pout_4on_dbm 21.0 de_4on_pct 35.0 gain_change_db 0.3 \
        zth_off_re_ohm 6.0 zth_off_im_ohm 8.0 ripple_ct_mv 20.0 vds_peak_all_3on_v 1.4 \
        vgd_peak_all_3on_v 1.45 vsw_peak_3on_v 1.3]
}

proc measured {} {
    return [dict merge [agreed] [dict create gain_4on_ac_db 5.5 gain_4on_tran_db 5.5 \
        gain_change_tran_db 0.3 settle_db 0.01]]
}

# Verdict and error of one row (percent for relative bounds), then the verdict of the whole check
proc judge {figure simulated} {
    set rows [hand::compare [agreed] $simulated]
    foreach row $rows {
        if {[dict get $row figure] ne $figure} continue
        set error [dict get $row error]
        if {[dict get $row kind] eq "relative"} {
            set error [expr {100.0 * $error}]
        }
        return [list [dict get $row pass] [format %.3f $error] [hand::passed $rows]]
    }
    error "no row for $figure"
}

# BOUNDS
test hand-1.1 {Iq just inside 10 % passes} -body {
    judge iq_ma [dict replace [measured] iq_ma 65.99]
} -result {1 9.983 1}

test hand-1.2 {Iq just past 10 % fails} -body {
    judge iq_ma [dict replace [measured] iq_ma 66.01]
} -result {0 10.017 0}

test hand-1.3 {Pout just inside 1 dB passes} -body {
    judge pout_4on_dbm [dict replace [measured] pout_4on_dbm 21.99]
} -result {1 0.990 1}

test hand-1.4 {Pout just past 1 dB fails} -body {
    judge pout_4on_dbm [dict replace [measured] pout_4on_dbm 22.01]
} -result {0 1.010 0}

test hand-1.5 {drain efficiency just inside 5 points below passes} -body {
    judge de_4on_pct [dict replace [measured] de_4on_pct 30.01]
} -result {1 -4.990 1}

test hand-1.6 {drain efficiency just past 5 points below fails} -body {
    judge de_4on_pct [dict replace [measured] de_4on_pct 29.99]
} -result {0 -5.010 0}

test hand-1.7 {gain change just inside 0.5 dB passes} -body {
    judge gain_change_db [dict replace [measured] gain_change_db 0.79 gain_change_tran_db 0.79]
} -result {1 0.490 1}

test hand-1.8 {gain change just past 0.5 dB fails} -body {
    judge gain_change_db [dict replace [measured] gain_change_db 0.81 gain_change_tran_db 0.81]
} -result {0 0.510 0}

test hand-1.9 {|Zth_off| just inside 20 % below passes} -body {
    judge zth_off_ohm [dict replace [measured] zth_off_re_ohm 4.806 zth_off_im_ohm 6.408]
} -result {1 -19.900 1}

test hand-1.10 {|Zth_off| just past 20 % below fails} -body {
    judge zth_off_ohm [dict replace [measured] zth_off_re_ohm 4.794 zth_off_im_ohm 6.392]
} -result {0 -20.100 0}

test hand-1.11 {ripple just inside 30 % passes} -body {
    judge ripple_ct_mv [dict replace [measured] ripple_ct_mv 25.99]
} -result {1 29.950 1}

test hand-1.12 {ripple just past 30 % fails} -body {
    judge ripple_ct_mv [dict replace [measured] ripple_ct_mv 26.01]
} -result {0 30.050 0}

test hand-1.13 {small-drive 4-on gain just inside 0.2 dB of the .ac gain passes} -body {
    judge gain_4on_tran_db [dict replace [measured] gain_4on_tran_db 5.301]
} -result {1 -0.199 1}

test hand-1.14 {small-drive 4-on gain just past 0.2 dB of the .ac gain fails} -body {
    judge gain_4on_tran_db [dict replace [measured] gain_4on_tran_db 5.299]
} -result {0 -0.201 0}

test hand-1.15 {small-drive gain change just inside 0.2 dB of the .ac change passes} -body {
    judge gain_change_tran_db [dict replace [measured] gain_change_tran_db 0.499]
} -result {1 0.199 1}

test hand-1.16 {small-drive gain change just past 0.2 dB of the .ac change fails} -body {
    judge gain_change_tran_db [dict replace [measured] gain_change_tran_db 0.501]
} -result {0 0.201 0}

test hand-1.18 {drain-source stress just inside 0.1 V above passes} -body {
    judge vds_peak_all_3on_v [dict replace [measured] vds_peak_all_3on_v 1.499]
} -result {1 0.099 1}

test hand-1.19 {drain-source stress just past 0.1 V above fails} -body {
    judge vds_peak_all_3on_v [dict replace [measured] vds_peak_all_3on_v 1.501]
} -result {0 0.101 0}

test hand-1.20 {drain-gate stress just inside 0.1 V below passes} -body {
    judge vgd_peak_all_3on_v [dict replace [measured] vgd_peak_all_3on_v 1.351]
} -result {1 -0.099 1}

test hand-1.21 {drain-gate stress just past 0.1 V below fails} -body {
    judge vgd_peak_all_3on_v [dict replace [measured] vgd_peak_all_3on_v 1.349]
} -result {0 -0.101 0}

test hand-1.22 {switch stress just inside 0.1 V above passes} -body {
    judge vsw_peak_3on_v [dict replace [measured] vsw_peak_3on_v 1.399]
} -result {1 0.099 1}

test hand-1.23 {switch stress just past 0.1 V above fails} -body {
    judge vsw_peak_3on_v [dict replace [measured] vsw_peak_3on_v 1.401]
} -result {0 0.101 0}

test hand-1.17 {the .tran rows hold the .ac figures, not the predictions} -body {
    set rows [hand::compare [dict replace [agreed] gain_change_db 0.0] \
        [dict replace [measured] gain_change_db 0.45 gain_change_tran_db 0.6]]
    lmap row [lrange $rows end-1 end] {list [dict get $row figure] [dict get $row predicted] [dict get $row pass]}
} -result {{gain_4on_tran_db 5.5 1} {gain_change_tran_db 0.45 1}}

# WORST FIGURE
test hand-2.1 {the worst figure is the one furthest into its bound, first in the table} -body {
    set rows [hand::compare [agreed] [dict replace [measured] iq_ma 64.8 ripple_ct_mv 22.4]]
    list [dict get [hand::worst $rows] figure] [dict get [hand::worst [lreverse $rows]] figure] \
        [format %.2f [dict get [hand::worst $rows] ratio]]
} -result {iq_ma iq_ma 0.80}

test hand-2.2 {the worst figure is the one furthest into its bound, later in the table} -body {
    set rows [hand::compare [agreed] [dict replace [measured] iq_ma 61.8 de_4on_pct 30.5]]
    list [dict get [hand::worst $rows] figure] [dict get [hand::worst [lreverse $rows]] figure] \
        [format %.2f [dict get [hand::worst $rows] ratio]]
} -result {de_4on_pct de_4on_pct 0.90}

test hand-2.3 {the report marks a failing figure and names the worst} -body {
    set report [hand::report [hand::compare [agreed] [dict replace [measured] ripple_ct_mv 30.0]]]
    set line [lindex [regexp -inline -line {^ripple_ct_mv.*$} $report] 0]
    list [regexp -all -inline {\S+} $line] [lindex [split $report \n] end]
} -result {{ripple_ct_mv 20 30 +50.0 % 30 % FAIL} {worst: ripple_ct_mv at 1.67 of its bound}}

# SIMULATOR OUTPUT
test hand-3.1 {the figures of every deck are read from its output} -body {
    set result {}
    foreach name {op tran ac zth stress} {
        lappend result {*}[hand::parse_file tests/cases/hand_$name.out [dict get $hand::decks $name]]
    }
    set result
} -result {iq_ma 52.7343 vdrain_fund_v 0.887 vdrain_min_v 0.2398 vdrain_max_v 2.0025 pout_4on_dbm 21.597 de_4on_pct 35.0728 ripple_ct_mv 23.4373 settle_db 0.0128517 gain_4on_ac_db 5.53467 gain_2on_ac_db 5.54289 gain_change_db 0.00822 gain_4on_tran_db 5.52854 gain_2on_tran_db 5.55957 gain_change_tran_db 0.03103 zth_off_re_ohm 7.91974 zth_off_im_ohm 9.10898 vds_peak_all_3on_v 1.47123 vgd_peak_all_3on_v 1.45395 vsw_peak_3on_v 1.37592}

test hand-3.2 {a missing simulator output fails with a message} -body {
    hand::parse_file tests/cases/hand_missing.out {iq_ma}
} -returnCodes error -result {tests/cases/hand_missing.out: simulator output is missing}

test hand-3.3 {a garbled value fails with a message} -body {
    hand::parse_file tests/cases/hand_garbled.out [dict get $hand::decks tran]
} -returnCodes error -result {tests/cases/hand_garbled.out:53: garbled value 'de_4on_pct = 35.2.296'}

test hand-3.4 {an ngspice error line fails with a message, though values follow it} -body {
    hand::parse_file tests/cases/hand_error.out [dict get $hand::decks ac]
} -returnCodes error -result {tests/cases/hand_error.out:49: simulator error 'Error: RHS "tran1.gain" invalid'}

test hand-3.5 {the models of a missing kit fail at the first line} -body {
    hand::parse_file tests/cases/hand_nokit.out [dict get $hand::decks ac]
} -returnCodes error -result {tests/cases/hand_nokit.out:1: simulator error 'Error opening osdi lib "/opt/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi": No such file or directory!'}

test hand-3.6 {an output without a figure fails} -body {
    set channel [open tests/cases/hand_tran.out r]
    set output [read $channel]
    close $channel
    hand::parse truncated [join [lrange [split $output \n] 0 54] \n] [dict get $hand::decks tran]
} -returnCodes error -result {truncated: no value for de_4on_pct}

test hand-3.7 {a value that is not a finite number fails} -body {
    hand::parse run.log "iq_ma = nan\n" {iq_ma}
} -returnCodes error -result {run.log:1: garbled value 'iq_ma = nan'}

test hand-3.8 {a figure given twice fails} -body {
    hand::parse run.log "iq_ma = 52.7\niq_ma = 52.8\n" {iq_ma}
} -returnCodes error -result {run.log:2: a second value for iq_ma}

test hand-3.9 {a non-zero exit of ngspice fails with a message} -body {
    set folder [file normalize build/tests/hand/empty]
    file delete -force $folder
    file mkdir $folder
    hand::simulate [dict create op $folder]
} -returnCodes error -match glob -result {ngspice failed on */build/tests/hand/empty/op.sp (child process exited abnormally): op.sp: No such file or directory}

# TOOL OUTPUT AND CORNER
test hand-4.1 {the predictions come from the tt line and the top level of the parameter file} -body {
    hand::predictions tests/cases/hand.params.tcl [dictfile::read tests/cases/hand.params.tcl]
} -result {iq_ma 49.14 pout_4on_dbm 22.05 de_4on_pct 30.68 ripple_ct_mv 47.33 vds_peak_all_3on_v 1.48 vgd_peak_all_3on_v 1.46 vsw_peak_3on_v 1.31 gain_change_db 0 zth_off_re_ohm 7.8 zth_off_im_ohm 9.42}

test hand-4.2 {a missing parameter file fails with a message} -body {
    check -params tests/cases/no_such.params.tcl
} -result {1 {check-hand: tests/cases/no_such.params.tcl: file is missing or unreadable}}

test hand-4.3 {a parameter file without a prediction fails with a message} -body {
    check -params tests/cases/hand_partial.params.tcl
} -result {1 {check-hand: tests/cases/hand_partial.params.tcl: key 'predict.tt.de_4on_pct' is missing}}

test hand-4.4 {corner.inc holds the corner of the limits file} -body {
    set limits [hand::limits tests/cases/hand.limits.toml]
    hand::corner_include [hand::corner_setting tests/cases/hand.limits.toml $limits tt] KIT
} -result {.lib KIT/models/cornerMOSlv.lib mos_tt
.lib KIT/models/cornerMOShv.lib mos_tt
.lib KIT/models/cornerRES.lib res_typ
.lib KIT/models/cornerCAP.lib cap_typ
.temp 30
.param vdd=1.15
.param kcoup=0.65
.param qwind=12
.param rload=50
.param fcarrier=2.45e9
.param vdrive=0.5
.param rdrive=4
}

test hand-4.5 {a corner's res and cap sections are used when given} -body {
    set limits [hand::limits tests/cases/hand.limits.toml]
    lrange [split [hand::corner_include [hand::corner_setting x $limits ss_hot_low] KIT] \n] 0 4
} -result {{.lib KIT/models/cornerMOSlv.lib mos_ss} {.lib KIT/models/cornerMOShv.lib mos_ss} {.lib KIT/models/cornerRES.lib res_wcs} {.lib KIT/models/cornerCAP.lib cap_wcs} {.temp 85}}

test hand-4.6 {a kit that is not installed fails with a message} -body {
    check -params tests/cases/hand.params.tcl -limits tests/cases/hand_nokit.limits.toml -out build/tests/hand
} -match glob -result {1 {check-hand: kit 'nokit' is not under *}}

test hand-4.7 {a missing deck fails with a message} -body {
    check -params tests/cases/hand.params.tcl -limits tests/cases/hand.limits.toml \
        -decks tests/cases/no_such_decks -out build/tests/hand
} -result {1 {check-hand: tests/cases/no_such_decks/op.sp: hand-check deck is missing}}

test hand-4.8 {a deck that includes a missing file fails with a message} -body {
    hand::prepare build/tests/hand/include tests/cases/hand_missing_include.sp {} /dev/null
} -returnCodes error -result {tests/cases/hand_missing_include.sp: included file tests/cases/no_such_pa_core.spice is missing}

# DECKS
proc decks {} {
    set header "* Generated by sizing/size.tcl from design/pa_core.tcl; remade by make build"
    return [dict create op [handcheck::op OUT $header] tran [handcheck::tran OUT $header] \
        ac [handcheck::ac OUT $header] zth [handcheck::zth OUT $header {vbias_v 0.46}] \
        stress [handcheck::stress OUT $header]]
}

test hand-5.1 {every deck loads corner.inc ahead of the wired netlists of its own output folder and runs one thread} -body {
    set shapes [lmap text [dict values [decks]] {
        set lines [lsearch -all -inline -not -regexp [lrange [split $text \n] 1 end] {^\*|^$}]
        list [lrange $lines 0 5] [expr {"set num_threads = 1" in $lines}] [lindex $lines end]
    }]
    list [llength $shapes] [lsort -unique $shapes]
} -result [list 5 [list [list [list ".include corner.inc" \
    ".include OUT/wired/netlist/pa_stack.spice" ".include OUT/wired/netlist/pa_unit.spice" \
    ".include OUT/wired/netlist/pa_core.spice" ".include OUT/sizing/combiner.spice" \
    ".include OUT/sizing/design.param"] 1 .end]]]

test hand-5.2 {no deck sets or spells out a corner parameter} -body {
    dict map {name text} [decks] {
        list [regexp -line {^\.param\s+(vdd|kcoup|qwind|rload|fcarrier|vdrive|rdrive)\M} $text] \
            [regexp {\m(2\.4e9|2\.4e\+09|2400000000|1\.2|0\.6|0\.7)\M} $text]
    }
} -result {op {0 0} tran {0 0} ac {0 0} zth {0 0} stress {0 0}}

test hand-5.4 {the stress deck runs 3 units on with the bench's probes} -body {
    set text [dict get [decks] stress]
    list [regexp -line {^\.param units_on = 3$} $text] [regexp -line {^\.include OUT/sizing/probes\.spice$} $text] \
        [regexp -all -line {^meas tran vds max v\(vds_u[1-4]\)} $text]
} -result {1 1 4}

test hand-5.3 {the off unit sees 1 A into its secondary with EN at 0} -body {
    regexp -all -inline -line {^(?:xunit|ven|xwinding|itest) .*$} [dict get [decks] zth]
} -result {{xunit inp inn dp dn en vdd 0 pa_unit} {ven en 0 dc 0} {xwinding dp dn vdd 0 sec comb_winding} {itest 0 sec dc 0 ac 1}}

# LISTED MISSES
proc pending_file {name lines} {
    set path [file join build tests hand $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc verdict_with {simulated lines} {
    set rows [hand::compare [agreed] $simulated]
    set verdict [hand::verdict $rows [hand::listed [pending_file case.pending $lines]]]
    dict with verdict {
        return [list $pass $unlisted $misses $stale]
    }
}

test hand-6.1 {a figure past its bound and listed is a listed miss, and the check passes} -body {
    verdict_with [dict replace [measured] ripple_ct_mv 26.1] {
        "plan:view:symbol       another check's row"
        "plan:hand:ripple_ct_mv the prediction runs high"}
} -result {1 {} ripple_ct_mv {}}

test hand-6.2 {a figure past its bound and not listed fails} -body {
    verdict_with [dict replace [measured] ripple_ct_mv 26.1] {"plan:hand:de_4on_pct reason"}
} -result {0 ripple_ct_mv {} de_4on_pct}

test hand-6.3 {a listed figure that holds its bound fails as stale} -body {
    verdict_with [measured] {"plan:hand:ripple_ct_mv the prediction runs high"}
} -result {0 {} {} ripple_ct_mv}

test hand-6.4 {a listed figure the check has no row for fails as stale} -body {
    verdict_with [measured] {"plan:hand:no_such_figure reason"}
} -result {0 {} {} no_such_figure}

test hand-6.5 {two misses, one listed, in either order of the rows} -body {
    set simulated [dict replace [measured] ripple_ct_mv 26.1 iq_ma 70.0]
    list [verdict_with $simulated {"plan:hand:iq_ma reason"}] \
        [verdict_with $simulated {"plan:hand:ripple_ct_mv reason"}]
} -result {{0 ripple_ct_mv iq_ma {}} {0 iq_ma ripple_ct_mv {}}}

test hand-6.6 {a hand-check row without a reason fails with a message} -body {
    hand::listed [pending_file bare.pending {"plan:hand:ripple_ct_mv"}]
} -returnCodes error -match glob -result {*bare.pending:1: unreadable hand-check row*}

test hand-6.7 {a missing pending list fails with a message} -body {
    hand::listed build/tests/hand/no_such.pending
} -returnCodes error -result {build/tests/hand/no_such.pending: pending list is missing}

cleanupTests
