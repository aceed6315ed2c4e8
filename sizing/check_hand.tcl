#!/usr/bin/env tclsh
# usage: tclsh sizing/check_hand.tcl ?-params FILE? ?-limits FILE? ?-decks DIR? ?-out DIR? ?-pending FILE?

set here [file dirname [file normalize [info script]]]
source [file join $here lib dictfile.tcl]
source [file join $here lib options.tcl]

namespace eval hand {
    variable corner tt
    variable bounds {
        iq_ma          {relative 0.10 mA}
        pout_4on_dbm   {absolute 1.0 dB}
        de_4on_pct     {absolute 5.0 points}
        gain_change_db {absolute 0.5 dB}
        zth_off_ohm    {relative 0.20 ohm}
        ripple_ct_mv   {relative 0.30 mV}
        vds_peak_all_3on_v {absolute 0.10 V}
        vgd_peak_all_3on_v {absolute 0.10 V}
        vsw_peak_3on_v     {absolute 0.10 V}
    }
    # small-drive transient figure, the .ac figure it is held to, bound in dB
    variable agreement {
        gain_4on_tran_db    {gain_4on_ac_db 0.2}
        gain_change_tran_db {gain_change_db 0.2}
    }
    variable decks {
        op   {iq_ma}
        tran {pout_4on_dbm de_4on_pct ripple_ct_mv settle_db vdrain_fund_v vdrain_min_v vdrain_max_v}
        ac   {gain_4on_ac_db gain_2on_ac_db gain_change_db gain_4on_tran_db gain_2on_tran_db gain_change_tran_db}
        zth  {zth_off_re_ohm zth_off_im_ohm}
        stress {vds_peak_all_3on_v vgd_peak_all_3on_v vsw_peak_3on_v}
    }
    variable libraries {
        cornerMOSlv.lib {mos process}
        cornerMOShv.lib {mos process}
        cornerRES.lib   {res res}
        cornerCAP.lib   {cap cap}
    }
    variable failures {
        {(?i)^\W*error\M}
        {(?i)^\W*fatal\M}
        {(?i)simulation\(s\) aborted}
        {(?i)timestep too small}
    }
}

proc hand::read_text {path what} {
    if {![file readable $path]} {
        error "$path: $what is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNER
# Reads the top-level keys and the [[corner]] tables of the limits file. Values are strings,
# numbers and one level of inline table, which is all a corner holds.
proc hand::toml_value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [split $body ,] {
            if {[string trim $item] eq ""} continue
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $item -> key value]} {
                error "$path:$number: unreadable inline table '$text'"
            }
            dict set table $key [toml_value $path $number $value]
        }
        return $table
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    error "$path:$number: unreadable value '$text'"
}

proc hand::limits {path} {
    set top [dict create]
    set corners [dict create]
    set section top
    set number 0
    foreach line [split [read_text $path "limits file"] \n] {
        incr number
        regsub {^(([^"#]*"[^"]*")*[^"#]*)#.*$} $line {\1} line
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*\[\[\s*corner\s*\]\]\s*$} $line]} {
            set section corner
            lappend corners [incr count] {}
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set section other
            continue
        }
        if {$section eq "other"} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: unreadable line '[string trim $line]'"
        }
        set value [toml_value $path $number $value]
        if {$section eq "top"} {
            dict set top $key $value
        } else {
            dict set corners $count $key $value
        }
    }
    set named [dict create]
    dict for {index table} $corners {
        if {![dict exists $table name]} {
            error "$path: corner $index has no name"
        }
        dict set named [dict get $table name] $table
    }
    dict set top corners $named
    return $top
}

proc hand::corner_setting {path limits name} {
    if {![dict exists $limits kit]} {
        error "$path: key 'kit' is missing"
    }
    if {![dict exists $limits corners $name]} {
        error "$path: no corner '$name'"
    }
    set corner [dict get $limits corners $name]
    foreach key {process vdd temp params} {
        if {![dict exists $corner $key]} {
            error "$path: corner '$name' has no '$key'"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    dict set corner kit [dict get $limits kit]
    return $corner
}

# The kit's model folder under PDK_ROOT, with the files that every run needs
proc hand::models {pdk_root kit} {
    variable libraries
    set folder [file join $pdk_root $kit libs.tech ngspice]
    if {![file isdirectory $folder]} {
        error "kit '$kit' is not under $pdk_root"
    }
    foreach file [list .spiceinit {*}[lmap {name -} $libraries {file join models $name}]] {
        if {![file readable [file join $folder $file]]} {
            error "[file join $folder $file]: kit file is missing"
        }
    }
    return $folder
}

proc hand::corner_include {setting folder} {
    variable libraries
    set lines {}
    dict for {name section} $libraries {
        lassign $section prefix key
        lappend lines ".lib [file join $folder models $name] ${prefix}_[dict get $setting $key]"
    }
    lappend lines ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"
    dict for {key value} [dict get $setting params] {
        lappend lines ".param $key=$value"
    }
    return "[join $lines \n]\n"
}

# PREDICTIONS
proc hand::predictions {path params} {
    variable corner
    set result [dict create]
    foreach figure {iq_ma pout_4on_dbm de_4on_pct ripple_ct_mv vds_peak_all_3on_v vgd_peak_all_3on_v
            vsw_peak_3on_v} {
        dict set result $figure [dictfile::number $path $params [list predict $corner $figure]]
    }
    foreach figure {gain_change_db zth_off_re_ohm zth_off_im_ohm} {
        dict set result $figure [dictfile::number $path $params $figure]
    }
    return $result
}

# SIMULATOR OUTPUT
proc hand::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc hand::parse {path output names} {
    variable failures
    set result [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                error "$path:$number: simulator error '[string trim $line]'"
            }
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![number $value]} {
            error "$path:$number: garbled value '[string trim $line]'"
        }
        if {[dict exists $result $name]} {
            error "$path:$number: a second value for $name"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path: no value for $name"
        }
    }
    return $result
}

proc hand::parse_file {path names} {
    return [parse $path [read_text $path "simulator output"] $names]
}

# COMPARISON
proc hand::row {figure predicted simulated kind bound unit} {
    if {$kind eq "relative"} {
        if {$predicted == 0.0} {
            error "the prediction of $figure is zero, so its relative error has no value"
        }
        set error [expr {$simulated / $predicted - 1.0}]
    } else {
        set error [expr {$simulated - $predicted}]
    }
    set ratio [expr {abs($error) / $bound}]
    return [dict create figure $figure predicted $predicted simulated $simulated error $error \
        kind $kind bound $bound unit $unit ratio $ratio pass [expr {abs($error) <= $bound}]]
}

proc hand::compare {predicted simulated} {
    variable bounds
    variable agreement
    foreach side {predicted simulated} {
        foreach key {zth_off_re_ohm zth_off_im_ohm} {
            if {![dict exists [set $side] $key]} {
                error "no $side value for $key"
            }
        }
        dict set $side zth_off_ohm [expr {hypot([dict get [set $side] zth_off_re_ohm], [dict get [set $side] zth_off_im_ohm])}]
    }
    set rows {}
    dict for {figure bound} $bounds {
        foreach side {predicted simulated} {
            if {![dict exists [set $side] $figure]} {
                error "no $side value for $figure"
            }
        }
        lassign $bound kind limit unit
        lappend rows [row $figure [dict get $predicted $figure] [dict get $simulated $figure] $kind $limit $unit]
    }
    dict for {figure reference} $agreement {
        lassign $reference against limit
        foreach name [list $figure $against] {
            if {![dict exists $simulated $name]} {
                error "no simulated value for $name"
            }
        }
        lappend rows [row $figure [dict get $simulated $against] [dict get $simulated $figure] absolute $limit dB]
    }
    return $rows
}

proc hand::worst {rows} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row ratio] > [dict get $worst ratio]} {
            set worst $row
        }
    }
    return $worst
}

proc hand::passed {rows} {
    foreach row $rows {
        if {![dict get $row pass]} {
            return 0
        }
    }
    return 1
}

# LISTED MISSES
# A figure past its bound may stand as a row plan:hand:FIGURE of the pending list, with its
# reason. Any other line of the list is another check's and is left alone.
proc hand::listed {path} {
    set listed [dict create]
    set number 0
    foreach line [split [read_text $path "pending list"] \n] {
        incr number
        if {![regexp {^plan:hand:(\S*)(.*)$} $line -> figure reason]} continue
        if {![regexp {^[a-z0-9_]+$} $figure] || [string trim $reason] eq ""} {
            error "$path:$number: unreadable hand-check row '$line'"
        }
        dict set listed $figure [string trim $reason]
    }
    return $listed
}

# Verdict with the listed misses: a failing figure that is listed is a listed miss, a listed one
# that holds its bound (or that the check has no row for) makes the list stale, and both stale
# rows and unlisted failures fail the check.
proc hand::verdict {rows listed} {
    set figures [lmap row $rows {dict get $row figure}]
    set unlisted {}
    set misses {}
    set stale {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {[dict get $row pass]} {
            if {[dict exists $listed $figure]} {
                lappend stale $figure
            }
        } elseif {[dict exists $listed $figure]} {
            lappend misses $figure
        } else {
            lappend unlisted $figure
        }
    }
    dict for {figure reason} $listed {
        if {$figure ni $figures} {
            lappend stale $figure
        }
    }
    return [dict create pass [expr {[llength $unlisted] + [llength $stale] == 0}] \
        unlisted $unlisted misses $misses stale $stale]
}

proc hand::report {rows} {
    set lines [list [format "%-20s %10s %10s %13s %13s  %s" figure predicted simulated error bound verdict]]
    foreach row $rows {
        dict with row {
            if {$kind eq "relative"} {
                set shown [format "%+.1f %%" [expr {100.0 * $error}]]
                set limit [format "%.0f %%" [expr {100.0 * $bound}]]
            } else {
                set shown [format "%+.2f %s" $error $unit]
                set limit [format "%.2f %s" $bound $unit]
            }
            lappend lines [format "%-20s %10.4g %10.4g %13s %13s  %s" $figure $predicted $simulated \
                $shown $limit [expr {$pass ? "pass" : "FAIL"}]]
        }
    }
    set worst [worst $rows]
    lappend lines "The .tran rows take the .ac figure of the same deck as their prediction." \
        [format "worst: %s at %.2f of its bound" [dict get $worst figure] [dict get $worst ratio]]
    return [join $lines \n]
}

# RUNS
# Every deck runs in its own folder with its own corner.inc, all at once, one thread each.
proc hand::prepare {folder deck include spiceinit} {
    set text [read_text $deck "hand-check deck"]
    foreach {- path} [regexp -all -inline -line {^\.include\s+(\S+)\s*$} $text] {
        if {$path ne "corner.inc" && ![file readable $path]} {
            error "$deck: included file $path is missing"
        }
    }
    file mkdir $folder
    set name [file rootname [file tail $deck]]
    file delete -force [file join $folder $name.log]
    file copy -force $spiceinit $folder
    foreach {file content} [list corner.inc $include [file tail $deck] $text] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $content
        close $channel
    }
}

proc hand::collect {name channel} {
    variable outputs
    variable statuses
    variable finished
    append outputs($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set statuses($name) [list [catch {close $channel} message] $message]
    incr finished
}

proc hand::simulate {folders} {
    variable outputs
    variable statuses
    variable finished 0
    array unset outputs
    array unset statuses
    set caller [pwd]
    dict for {name folder} $folders {
        cd $folder
        set status [catch {open |[list ngspice -b $name.sp 2>@1] r} channel]
        cd $caller
        if {$status} {
            error "ngspice could not be started in $folder: $channel"
        }
        set outputs($name) {}
        fconfigure $channel -blocking 0
        fileevent $channel readable [list hand::collect $name $channel]
    }
    while {$finished < [dict size $folders]} {
        vwait hand::finished
    }

    dict for {name folder} $folders {
        set channel [open [file join $folder $name.log] w]
        puts -nonewline $channel $outputs($name)
        close $channel
    }
    set result [dict create]
    dict for {name folder} $folders {
        set log [file join $folder $name.log]
        lassign $statuses($name) status message
        if {$status} {
            set lines [lsearch -all -inline -not -regexp [split $outputs($name) \n] {^\s*$}]
            set tail [join [lmap line [lrange $lines end-2 end] {string trim $line}] "; "]
            error "ngspice failed on [file join $folder $name.sp] ($message): $tail"
        }
        dict set result $name [list $log $outputs($name)]
    }
    return $result
}

proc hand::main {arguments} {
    global env
    variable corner
    variable decks
    foreach {name value} $arguments {
        if {$name ni {-params -limits -decks -out -pending}} {
            error "unknown option $name"
        }
    }
    set params_path [options::value $arguments -params build/sizing/pa_core.params.tcl]
    set limits_path [options::value $arguments -limits signoff/pa_core.limits.toml]
    set deck_folder [options::value $arguments -decks build/sizing/check]
    set out [options::value $arguments -out build/check]
    set pending_path [options::value $arguments -pending signoff/pending]

    # INPUTS
    set listed [listed $pending_path]
    set predicted [predictions $params_path [dictfile::read $params_path]]
    set setting [corner_setting $limits_path [limits $limits_path] $corner]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) [dict get $setting kit]
    set env(OMP_NUM_THREADS) 1
    set models [models $env(PDK_ROOT) $env(PDK)]
    set include [corner_include $setting $models]

    # RUNS
    set folders [dict create]
    foreach name [dict keys $decks] {
        set folder [file normalize [file join $out $name]]
        prepare $folder [file join $deck_folder $name.sp] $include [file join $models .spiceinit]
        dict set folders $name $folder
    }
    set simulated [dict create]
    dict for {name result} [simulate $folders] {
        lassign $result log output
        set simulated [dict merge $simulated [parse $log $output [dict get $decks $name]]]
    }

    set rows [compare $predicted $simulated]
    puts "hand check at $corner, [dict get $setting kit], simulated in $out"
    puts [report $rows]
    puts [format "zth_off predicted %.3f %+.3fj ohm, simulated %.3f %+.3fj ohm" \
        [dict get $predicted zth_off_re_ohm] [dict get $predicted zth_off_im_ohm] \
        [dict get $simulated zth_off_re_ohm] [dict get $simulated zth_off_im_ohm]]
    puts [format "v(out) over the last two saturated periods changes by %.3f dB" [dict get $simulated settle_db]]
    puts [format "DP1 swings from %.3f to %.3f V, with a fundamental of %.3f V a side" \
        [dict get $simulated vdrain_min_v] [dict get $simulated vdrain_max_v] [dict get $simulated vdrain_fund_v]]
    set verdict [verdict $rows $listed]
    foreach figure [dict get $verdict misses] {
        puts "listed miss: $figure ([dict get $listed $figure])"
    }
    foreach figure [dict get $verdict stale] {
        puts "FAIL $figure is listed in $pending_path but holds its bound or has no row"
    }
    foreach figure [dict get $verdict unlisted] {
        puts "FAIL $figure is past its bound and not listed in $pending_path"
    }
    if {![dict get $verdict pass]} {
        puts "check-hand: FAIL"
        return 1
    }
    if {[llength [dict get $verdict misses]] > 0} {
        puts "check-hand: PASS with [llength [dict get $verdict misses]] listed misses"
        return 0
    }
    puts "check-hand: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} status]} {
        puts stderr "check-hand: $status"
        exit 1
    }
    exit $status
}
