#!/usr/bin/env tclsh
# usage: tclsh sizing/size.tcl ?-design FILE? ?-tech DIR? ?-out DIR? ?-mim-scale F? ?-bypass-scale N? ?-sizes FILE?

set here [file dirname [file normalize [info script]]]
namespace eval step {}
foreach library {dictfile tables design waveform swing power load devices decap bypass straps geometry netlist
        complex combiner cx string_solve offstate damping bias predict count core_netlist benchfiles handcheck} {
    source [file join $here lib $library.tcl]
}

proc option {name default} {
    global argv
    set index [lsearch -exact $argv $name]
    if {$index < 0} {
        return $default
    }
    set value [lindex $argv [expr {$index + 1}]]
    if {$value eq {}} {
        error "option $name needs a value"
    }
    return $value
}

proc check_kit {design lv kit} {
    set path [dict get $design path]
    set name [dict get $design kit]
    foreach table [list $lv $kit] {
        if {[dict get $table kit] ne $name} {
            error "$path: key 'kit' = '$name' differs from '[dict get $table kit]' in the technology tables"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit '$name' from $path can't be found"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "$path: key 'kit' = '$name' is not a kit under $::env(PDK_ROOT)"
    }
}

proc number_text {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

# One line a corner, each holding its figures, under a braced key
proc corner_lines {key corners indent} {
    set lines [list "$indent$key \{"]
    dict for {corner figures} $corners {
        set values {}
        dict for {name value} $figures {
            lappend values $name [format %.6g $value]
        }
        lappend lines "$indent    $corner \{$values\}"
    }
    lappend lines "$indent\}"
    return $lines
}

proc params_text {state header} {
    set lines [list $header "design [dict get $state source]"]
    dict for {key value} [dict get $state sizes] {
        if {$key in {straps predict}} continue
        lappend lines "$key [number_text $value]"
    }
    foreach key {inv_wn_um inv_wp_um} {
        lappend lines "$key [dict get $state design $key]"
    }
    lappend lines "straps \{"
    dict for {strap counts} [dict get $state sizes straps] {
        lappend lines "    $strap \{$counts\}"
    }
    lappend lines "\}"
    lappend lines {*}[corner_lines predict [dict get $state sizes predict] ""]
    lappend lines {*}[corner_lines corners [dict get $state corners] ""]
    if {[dict exists $state designs]} {
        lappend lines "designs \{"
        dict for {device summary} [dict get $state designs] {
            lappend lines "    $device \{"
            dict for {key value} $summary {
                if {$key eq "predict"} {
                    lappend lines {*}[corner_lines predict $value "        "]
                } else {
                    lappend lines "        [list $key [number_text $value]]"
                }
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

# Steps 2 to 7 are one fixed point: the string's efficiency and power factor set the drain load,
# the load sets the device width, the width sets the drain capacitance the string is solved with
# and the current the bypass is sized for, and the bypass sets the MIM left for the off-state
# branch. It stops when the finger count and the bypass plates repeat. A strict run stops at a
# bound that the drawn point misses; otherwise the misses are kept in the state.
proc size_core {state strict} {
    foreach procedure {swing power load devices} {
        set state [step::$procedure $state]
    }
    set last {}
    for {set pass 1} {$pass <= 8} {incr pass} {
        foreach procedure {string_solve offstate power load devices corner_currents bypass} {
            set state [step::$procedure $state]
        }
        set now [list [dict get $state sizes nf] [dict get $state sizes bypass_mim_count]]
        if {$now eq $last} break
        set last $now
    }
    if {$now ne $last} {
        error "[dict get $state design path]: the drain load, the device width and the bypass did not settle in eight passes"
    }
    dict set state sizes passes $pass

    # MIM of the core as drawn, against the kit's area
    set sizes [dict get $state sizes]
    set budget [dict get $state kit mim gr_max_um2]
    set total [expr {[dict get $sizes bypass_mim_um2] + [dict get $sizes branch_mim_um2]}]
    dict set state sizes mim_core_um2 $total
    dict set state sizes mim_left_um2 [expr {$budget - $total}]
    set misses [dict replace [dict get $state search figures misses] mim [expr {max(0.0, $total - $budget) / $budget}]]
    set mim [dict create bypass_um2 [dict get $sizes bypass_mim_um2] branch_um2 [dict get $sizes branch_mim_um2] \
        budget_um2 $budget]
    if {$strict} {
        offstate::bounds [dict get $state design] $misses [dict get $sizes sw_w_um] $mim
    } elseif {[catch {offstate::bounds [dict get $state design] $misses [dict get $sizes sw_w_um] $mim} message]} {
        dict set state misses $message
    }
    foreach procedure {bias predict damping ripple straps device_count} {
        set state [step::$procedure $state]
    }
    return $state
}

# What the parameter file keeps of one design for the comparison of Cx devices
proc design_summary {state chosen} {
    set sizes [dict get $state sizes]
    set summary [dict create chosen $chosen]
    foreach key {cx_device mim_core_um2 bypass_mim_um2 branch_mim_um2 devices_core devices_unit nf cx_pf
            cx_nf cx_count csh_pf sw_w_um l1_nh l2_nh cs_pf branch_q string_v gain_change_db gain_change_low_db
            gain_change_high_db pf_4on damping_ratio overshoot_mv ripple_tt_mv} {
        if {[dict exists $sizes $key]} {
            dict set summary $key [dict get $sizes $key]
        }
    }
    dict set summary mim_short_um2 [expr {max(0.0, [dict get $sizes mim_core_um2] - [dict get $state kit mim gr_max_um2])}]
    if {[dict exists $state misses]} {
        dict set summary misses [dict get $state misses]
    }
    dict set summary predict [dict get $sizes predict]
    return $summary
}

proc switch_table {design lv tech} {
    if {[dict get $design switch_device] eq "sg13_hv_nmos"} {
        set path [file join $tech sg13_hv_nmos.tcl]
        return [dict replace [tables::read_hv $path] path $path]
    }
    set switch [dict get $lv switch]
    dict set switch path [dict get $lv path]
    return $switch
}

# The sizes a layout was drawn from, as a parameter file wrote them, so that its netlists and bench
# files can be written again without sizing
proc drawn_state {design path} {
    set params [dictfile::read $path]
    foreach key {nf m2_wf_um straps predict corners} {
        if {![dict exists $params $key]} {
            error "$path: key '$key' is missing"
        }
    }
    set sizes [dict remove $params design inv_wn_um inv_wp_um corners designs]
    return [dict create design $design sizes $sizes corners [dict get $params corners] source $path]
}

# All text is made first and written last, so a bad input leaves no file behind.
proc main {} {
    set design_path [option -design design/pa_core.tcl]
    set tech [option -tech sizing/tech]
    set out [option -out build]

    set design [design::read $design_path]
    set lv [tables::read_lv [file join $tech sg13_lv_nmos.tcl]]
    set kit [dictfile::read [file join $tech sg13_kit.tcl]]
    check_kit $design $lv $kit
    set switch [switch_table $design $lv $tech]

    set sizes_path [option -sizes {}]
    if {$sizes_path eq {}} {
        set largest [dict get $kit mim plate_max_um]
        if {[dict get $design mim_unit_um] > $largest} {
            error "$design_path: key 'mim_unit_um' = [dict get $design mim_unit_um] um is past the kit's\
                largest MIM plate of $largest um (Slt.i less MIM.c)"
        }
        set start [dict create design $design lv $lv kit $kit switch $switch sizes {} corners {} source $design_path]
        if {[dict get $design switch_device] eq "sg13_hv_nmos"} {
            dict set start sizes x_bias_v [dict get $design vdd_v]
        } else {
            dict set start sizes x_bias_v [dict get $design x_bias_v]
        }
        set state [size_core $start 1]

        # Stress past the bound is reported, not refused: the port table limits the drive there
        foreach line [step::stress_past [dict get $state sizes predict] [dict get $design stress_max_v]] {
            puts "stress: $line"
        }

        # The other Cx device, sized without the MIM bound to show what it would need
        set chosen [dict get $design cx_device]
        set other [expr {$chosen eq "cap_cmim" ? "sg13_lv_nmos" : "cap_cmim"}]
        dict set state designs $chosen [design_summary $state 1]
        set rival [dict replace $start mim_bound 0]
        dict set rival design cx_device $other
        if {[catch {size_core $rival 0} result]} {
            dict set state designs $other [dict create chosen 0 cx_device $other error $result]
        } else {
            dict set state designs $other [design_summary $result 0]
        }
        set header "* Generated by sizing/size.tcl from $design_path; remade by make build"
    } else {
        set state [drawn_state $design $sizes_path]
        set header "* Generated by sizing/size.tcl from the drawn sizes in $sizes_path; remade by make build"
    }
    set sizes [dict get $state sizes]

    # A study of the Con spread scales the drain MIMs of the netlist, and nothing else
    set scale [option -mim-scale 1]
    if {![string is double -strict $scale] || $scale <= 0} {
        error "option -mim-scale needs a positive number, not '$scale'"
    }
    if {$scale != 1} {
        foreach key {ct_side_um cx_side_um csh_side_um} {
            if {![dict exists $sizes $key]} continue
            dict set sizes $key [format %.3f [expr {[dict get $sizes $key] * sqrt($scale)}]]
        }
        set header "$header, drain MIMs scaled by $scale for a study"
    }

    # A study of what the ripple costs draws more bypass plates, and nothing else changes
    set plates [option -bypass-scale 1]
    if {![string is integer -strict $plates] || $plates < 1} {
        error "option -bypass-scale needs a whole number of at least 1, not '$plates'"
    }
    if {$plates != 1} {
        if {![dict exists $sizes bypass_mim_count]} {
            error "option -bypass-scale needs a design with a cap_cmim bypass"
        }
        dict set sizes bypass_mim_count [expr {$plates * [dict get $sizes bypass_mim_count]}]
        dict set state sizes bypass_mim_count [dict get $sizes bypass_mim_count]
        set header "$header, bypass plates times $plates for a study"
    }

    set files [dict create \
        [file join $out sizing pa_core.params.tcl] [params_text $state "# [string range $header 2 end]"] \
        [file join $out netlist pa_stack.spice] [netlist::pa_stack $sizes $header] \
        [file join $out netlist pa_unit.spice] [corenet::pa_unit $sizes $design $header] \
        [file join $out netlist pa_core.spice] [corenet::pa_core $sizes $design $header] \
        [file join $out wired netlist pa_stack.spice] [netlist::pa_stack $sizes "$header, for studies"] \
        [file join $out wired netlist pa_unit.spice] [corenet::pa_unit $sizes $design \
            "$header, with the drawn wiring as capacitors for studies" 1] \
        [file join $out wired netlist pa_core.spice] [corenet::pa_core $sizes $design "$header, for studies"] \
        [file join $out sizing combiner.spice] [benchfiles::combiner [file join $::here .. models combiner.spice] $sizes $design $header] \
        [file join $out sizing design.param] [benchfiles::design_param $sizes $design $header] \
        [file join $out sizing probes.spice] [benchfiles::probes $sizes $design $header] \
        [file join $out sizing check op.sp] [handcheck::op [file normalize $out] $header] \
        [file join $out sizing check tran.sp] [handcheck::tran [file normalize $out] $header] \
        [file join $out sizing check ac.sp] [handcheck::ac [file normalize $out] $header] \
        [file join $out sizing check zth.sp] [handcheck::zth [file normalize $out] $header $sizes] \
        [file join $out sizing check stress.sp] [handcheck::stress [file normalize $out] $header]]

    dict for {path text} $files {
        file mkdir [file dirname $path]
        set channel [open $path.new w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {path text} $files {
        file rename -force $path.new $path
    }
}

if {[catch main message]} {
    puts stderr "size: $message"
    exit 1
}
