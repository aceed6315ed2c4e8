set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set deck [file join $here characterise.sp]
set switch_deck [file join $here switch.sp]

# The hv table goes beside the lv table unless -hv names it
set options [dict create \
    -out [file join $here sg13_lv_nmos.tcl] \
    -hv {} \
    -run [file join $root build tech]]
foreach {name value} $argv {
    if {![dict exists $options $name] || $value eq ""} {
        puts stderr "usage: tclsh sizing/tech/characterise.tcl ?-out FILE? ?-hv FILE? ?-run DIR?"
        exit 2
    }
    dict set options $name [file normalize $value]
}
set out [dict get $options -out]
set hv_out [dict get $options -hv]
if {$hv_out eq ""} {
    set hv_out [file join [file dirname $out] sg13_hv_nmos.tcl]
}
if {$hv_out eq $out} {
    puts stderr "characterise: -out and -hv name the same file"
    exit 2
}
set run [dict get $options -run]

set grid_keys {id_ma_per_um cgg_grid_ff_per_um cgd_grid_ff_per_um}

set corners {
    tt           {process tt vdd_v 1.2  temp_c 27}
    ss_hot_low   {process ss vdd_v 1.14 temp_c 85}
    ff_cold_high {process ff vdd_v 1.26 temp_c -40}
}

# SWITCH CANDIDATES
# Both switches are characterised near the thousands of um the off branch needs.
# The hv model's gate and bulk resistances do not scale with the finger count, so
# its off admittance per um at 2.4 GHz holds near the characterised width only.
set fcarrier_hz 2.4e9
set switches {
    sg13_hv_nmos {library cornerMOShv.lib parm sg13g2_moshv_parm.lib model sg13g2_hv_nmos_psp
                  l_um 0.45 wf_um 10 fingers 790 vds_off_v {0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4}}
    sg13_lv_nmos {library cornerMOSlv.lib parm sg13g2_moslv_parm.lib model sg13g2_lv_nmos_psp
                  l_um 0.13 wf_um 5 fingers 228 vds_off_v {0 0.2 0.4 0.6 0.8 1.0 1.2}}
}

# CX INVERSION CAPACITOR
# X sits at the X bias in the on state and at 0 V in the off state. The sheet
# resistance comes from a separate long device at the same gate-to-X voltage.
set cx_deck [file join $here cx.sp]
set cx_setting {
    device sg13_lv_nmos library cornerMOSlv.lib
    l_um 1 wf_um 10 fingers 10
    rsq_w_um 10 rsq_l_um 8 rsq_vds_v 0.01
    vx_on_v 0.5 vx_off_v 0
    vgx_v {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
}
set cx_states {on off}
set cx_figures {c_ff_per_um g_us_per_um cgb_ff_per_um cxb_ff_per_um rsq_ohm}

# The shell may name another kit in PDK, so it is set here, never inherited.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set ngspice_dir [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice]

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

proc read_text {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# W RANGE FROM THE MODEL FILE
# The hv file lists the nmos and pmos L ranges on separate lines ahead of W.
proc finger_width_range {parm_file model} {
    if {![file readable $parm_file]} {
        fail "cannot read $parm_file"
    }
    set text [read_text $parm_file]
    set start [string first ".model $model " $text]
    if {$start < 0} {
        fail "$parm_file has no .model $model"
    }
    set ranges [regexp -all -inline \
        {Valid range for model:[^\n]*\n(?:\*\s*L\s*=[^\n]*\n)*\*\s*W\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um} \
        [string range $text 0 $start]]
    if {[llength $ranges] == 0} {
        fail "$parm_file gives no W range ahead of $model"
    }
    return [lrange $ranges end-1 end]
}

# ONE NGSPICE RUN
# The include file and .spiceinit are written beside the run, where ngspice looks for them.
proc run_deck {deck folder include lines result} {
    global ngspice_dir
    file mkdir $folder
    file delete -force [file join $folder $result]
    if {![file readable [file join $ngspice_dir .spiceinit]]} {
        fail "no .spiceinit under $ngspice_dir"
    }
    file copy -force [file join $ngspice_dir .spiceinit] $folder

    set handle [open [file join $folder $include] w]
    puts $handle [join $lines \n]
    close $handle

    set log [file join $folder ngspice.log]
    set caller [pwd]
    cd $folder
    set status [catch {
        exec ngspice -b $deck >& $log
    } message]
    cd $caller
    if {$status} {
        fail "ngspice failed in $folder ($message), see $log"
    }
    foreach line [split [read_text $log] \n] {
        if {[string match -nocase *error* $line]} {
            fail "ngspice reported \"$line\" in $log"
        }
    }
    return [file join $folder $result]
}

proc run_corner {folder process temp vdd} {
    global deck
    set lines [list \
        ".lib cornerMOSlv.lib mos_$process" \
        ".temp $temp" \
        ".csparam vdd = $vdd"]
    return [run_deck $deck $folder corner.inc $lines corner.txt]
}

proc run_switch {folder device setting process temp vdd} {
    global switch_deck fcarrier_hz
    dict with setting {}
    set width [expr {$wf_um * $fingers}]

    # The deck rebuilds the evenly spaced axis from 0 V, and read_switch checks it
    set lines [list \
        ".lib $library mos_$process" \
        ".temp $temp" \
        ".csparam vdd = $vdd" \
        ".csparam fcarrier = $fcarrier_hz" \
        ".csparam vds_step = [lindex $vds_off_v 1]" \
        ".csparam vds_count = [llength $vds_off_v]" \
        ".csparam l_um = $l_um" \
        ".csparam wf_um = $wf_um" \
        ".csparam fingers = $fingers" \
        ".csparam w_um = $width" \
        "xm1 d g 0 0 $device w=${width}u l=${l_um}u ng=$fingers"]
    return [run_deck $switch_deck $folder switch.inc $lines switch.txt]
}

proc run_cx {folder setting process temp vdd} {
    global cx_deck fcarrier_hz
    dict with setting {}
    set width [expr {$wf_um * $fingers}]

    # The deck rebuilds the evenly spaced axis from its first two values, and read_cx_result checks it
    set lines [list \
        ".lib $library mos_$process" \
        ".temp $temp" \
        ".csparam vdd = $vdd" \
        ".csparam fcarrier = $fcarrier_hz" \
        ".csparam vgx_start = [lindex $vgx_v 0]" \
        ".csparam vgx_step = [expr {[lindex $vgx_v 1] - [lindex $vgx_v 0]}]" \
        ".csparam vgx_count = [llength $vgx_v]" \
        ".csparam vx_on = $vx_on_v" \
        ".csparam vx_off = $vx_off_v" \
        ".csparam l_um = $l_um" \
        ".csparam wf_um = $wf_um" \
        ".csparam fingers = $fingers" \
        ".csparam w_um = $width" \
        ".csparam rsq_w_um = $rsq_w_um" \
        ".csparam rsq_l_um = $rsq_l_um" \
        ".csparam rsq_vds = $rsq_vds_v" \
        "xc x g x b $device w=${width}u l=${l_um}u ng=$fingers" \
        "xr rd rg rs 0 $device w=${rsq_w_um}u l=${rsq_l_um}u ng=1"]
    return [run_deck $cx_deck $folder cx.inc $lines cx.txt]
}

# PARSE ONE CORNER'S RESULTS
proc numbers {file key values count} {
    if {[llength $values] != $count} {
        fail "$file: $key has [llength $values] values, expected $count"
    }
    set formatted {}
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$file: $key holds \"$value\""
        }
        lappend formatted [format %.5g $value]
    }
    return $formatted
}

# Rows of a VDS x VGS grid, each led by the VDS it was run at
proc grid_rows {file key rows vds_v vgs_count} {
    set vds_count [llength $vds_v]
    if {[llength $rows] != $vds_count} {
        fail "$file: [llength $rows] $key rows for $vds_count VDS values"
    }
    set leads [lmap row $rows {lindex $row 0}]
    if {[numbers $file $key $leads $vds_count] ne $vds_v} {
        fail "$file: $key rows are not in vds_v order"
    }
    return [lmap row $rows {numbers $file $key [lrange $row 1 end] $vgs_count}]
}

# Every line of corner.txt is a known key, given once or once a VDS row
proc read_corner {file} {
    global grid_keys
    if {![file readable $file]} {
        fail "ngspice wrote no $file"
    }
    set lines [split [string trim [read_text $file]] \n]
    if {[lindex $lines end] ne "end"} {
        fail "$file is incomplete"
    }

    set single {device l_um wf_um fingers vdd_v vgs_v vds_v ac_hz ron_ohm_um
                cgg_ff_per_um cdd_on_ff_per_um cdd_off_ff_per_um}
    set raw {}
    set rows {}
    foreach key $grid_keys {
        dict set rows $key {}
    }
    foreach line [lrange $lines 0 end-1] {
        set key [lindex $line 0]
        if {$key in $grid_keys} {
            dict lappend rows $key [lrange $line 1 end]
        } elseif {$key in $single && ![dict exists $raw $key]} {
            dict set raw $key [lrange $line 1 end]
        } else {
            fail "$file: unexpected line \"$line\""
        }
    }
    foreach key $single {
        if {![dict exists $raw $key]} {
            fail "$file has no $key"
        }
    }

    set vgs_count [llength [dict get $raw vgs_v]]
    set vds_count [llength [dict get $raw vds_v]]
    set result [dict create device [dict get $raw device]]
    foreach key {l_um wf_um fingers vdd_v ac_hz ron_ohm_um} {
        dict set result $key [numbers $file $key [dict get $raw $key] 1]
    }
    foreach key {vgs_v vds_v} {
        dict set result $key [numbers $file $key [dict get $raw $key] [llength [dict get $raw $key]]]
    }
    foreach key $grid_keys {
        dict set result $key [grid_rows $file $key [dict get $rows $key] [dict get $result vds_v] $vgs_count]
    }
    dict set result cgg_ff_per_um [numbers $file cgg_ff_per_um [dict get $raw cgg_ff_per_um] $vgs_count]
    foreach key {cdd_on_ff_per_um cdd_off_ff_per_um} {
        dict set result $key [numbers $file $key [dict get $raw $key] $vds_count]
    }
    return $result
}

# Every line of a result file is a known key given once, single values one number and axis values
# one number a point, and the deck echoes what it ran, which must be what was asked for
proc read_strict {file single axis count asked axis_key wanted} {
    if {![file readable $file]} {
        fail "ngspice wrote no $file"
    }
    set lines [split [string trim [read_text $file]] \n]
    if {[lindex $lines end] ne "end"} {
        fail "$file is incomplete"
    }
    set raw {}
    foreach line [lrange $lines 0 end-1] {
        set key [lindex $line 0]
        if {$key ni [concat $single $axis] || [dict exists $raw $key]} {
            fail "$file: unexpected line \"$line\""
        }
        dict set raw $key [lrange $line 1 end]
    }
    foreach key [concat $single $axis] {
        if {![dict exists $raw $key]} {
            fail "$file has no $key"
        }
    }

    set result {}
    foreach key $single {
        dict set result $key [numbers $file $key [dict get $raw $key] 1]
    }
    foreach key $axis {
        dict set result $key [numbers $file $key [dict get $raw $key] $count]
    }
    dict for {key value} $asked {
        if {[dict get $result $key] != $value} {
            fail "$file: $key [dict get $result $key] differs from $value"
        }
    }
    foreach ran [dict get $result $axis_key] value $wanted {
        if {abs($ran - $value) > 1e-9} {
            fail "$file: $axis_key [dict get $result $axis_key] differs from $wanted"
        }
    }
    return $result
}

proc read_switch {file setting vdd} {
    global fcarrier_hz
    set asked [dict create vdd_v $vdd fcarrier_hz $fcarrier_hz]
    foreach key {l_um wf_um fingers} {
        dict set asked $key [dict get $setting $key]
    }
    return [read_strict $file {l_um wf_um fingers vdd_v fcarrier_hz ron_ohm_um ron_rf_ohm_um cdd_on_ff_per_um} \
        {vds_off_v coff_ff_per_um goff_us_per_um} [llength [dict get $setting vds_off_v]] $asked \
        vds_off_v [dict get $setting vds_off_v]]
}

# cx.txt keys its state lists as on.c_ff_per_um and so on
proc read_cx_result {file setting vdd} {
    global fcarrier_hz cx_states cx_figures
    set axis vgx_v
    foreach state $cx_states {
        foreach figure $cx_figures {
            lappend axis $state.$figure
        }
    }
    set asked [dict create vdd_v $vdd fcarrier_hz $fcarrier_hz]
    foreach key {l_um wf_um fingers rsq_w_um rsq_l_um rsq_vds_v vx_on_v vx_off_v} {
        dict set asked $key [dict get $setting $key]
    }
    return [read_strict $file {l_um wf_um fingers rsq_w_um rsq_l_um rsq_vds_v vdd_v fcarrier_hz vx_on_v vx_off_v} \
        $axis [llength [dict get $setting vgx_v]] $asked vgx_v [dict get $setting vgx_v]]
}

# RUN ALL CORNERS
set start [clock milliseconds]
set parm_file [file join $ngspice_dir models sg13g2_moslv_parm.lib]
set wf_range [finger_width_range $parm_file sg13g2_lv_nmos_psp]

set table_corners {}
set geometry {}
foreach {corner setting} $corners {
    dict with setting {}
    set file [run_corner [file join $run $corner] $process $temp_c $vdd_v]
    set result [read_corner $file]

    if {[dict get $result vdd_v] != $vdd_v} {
        fail "$file: vdd_v [dict get $result vdd_v] differs from $vdd_v"
    }
    set this_geometry [dict filter $result key device l_um wf_um fingers vgs_v vds_v ac_hz]
    if {$geometry eq ""} {
        set geometry $this_geometry
    } elseif {$geometry ne $this_geometry} {
        fail "$file: device or sweep axes differ from the first corner"
    }

    dict set table_corners $corner [dict create \
        process $process vdd_v $vdd_v temp_c $temp_c \
        id_ma_per_um [dict get $result id_ma_per_um] \
        cgg_ff_per_um [dict get $result cgg_ff_per_um] \
        cdd_on_ff_per_um [dict get $result cdd_on_ff_per_um] \
        cdd_off_ff_per_um [dict get $result cdd_off_ff_per_um] \
        cgg_grid_ff_per_um [dict get $result cgg_grid_ff_per_um] \
        cgd_grid_ff_per_um [dict get $result cgd_grid_ff_per_um] \
        ron_ohm_um [dict get $result ron_ohm_um]]
}

# RUN THE SWITCHES
set switch_tables {}
dict for {device setting} $switches {
    set parm [file join $ngspice_dir models [dict get $setting parm]]
    set range [finger_width_range $parm [dict get $setting model]]
    set switch_corners {}
    foreach {corner corner_setting} $corners {
        dict with corner_setting {}
        set folder [file join $run switch $device $corner]
        set file [run_switch $folder $device $setting $process $temp_c $vdd_v]
        set result [read_switch $file $setting $vdd_v]
        dict set switch_corners $corner [dict create \
            process $process vdd_v $vdd_v temp_c $temp_c \
            ron_ohm_um [dict get $result ron_ohm_um] \
            ron_rf_ohm_um [dict get $result ron_rf_ohm_um] \
            cdd_on_ff_per_um [dict get $result cdd_on_ff_per_um] \
            coff_ff_per_um [dict get $result coff_ff_per_um] \
            goff_us_per_um [dict get $result goff_us_per_um]]
    }
    dict set switch_tables $device [dict create \
        l_um [dict get $setting l_um] \
        wf_um [dict get $setting wf_um] \
        fingers [dict get $setting fingers] \
        wf_range $range \
        vds_off_v [dict get $result vds_off_v] \
        corners $switch_corners]
}

# RUN THE CX CAPACITOR
set cx_corners {}
foreach {corner corner_setting} $corners {
    dict with corner_setting {}
    set folder [file join $run cx $corner]
    set file [run_cx $folder $cx_setting $process $temp_c $vdd_v]
    set result [read_cx_result $file $cx_setting $vdd_v]
    set states {}
    foreach state $cx_states {
        foreach figure $cx_figures {
            dict set states $state $figure [dict get $result $state.$figure]
        }
    }
    dict set cx_corners $corner [dict create \
        process $process vdd_v $vdd_v temp_c $temp_c states $states]
}
set cx_axis [dict get $result vgx_v]
set cx_vx_on [dict get $result vx_on_v]
set cx_vx_off [dict get $result vx_off_v]

# Lines of a switch dict, indented by a prefix
proc switch_lines {device data indent} {
    global fcarrier_hz
    dict with data {}
    set lines [list \
        "kit ihp-sg13g2" \
        "device $device" \
        "l_um $l_um" \
        "wf_char_um $wf_um" \
        "wf_range_um {$wf_range}" \
        "fcarrier_hz $fcarrier_hz" \
        "vds_off_v {$vds_off_v}" \
        "corners \{"]
    dict for {corner values} $corners {
        dict with values {}
        lappend lines "    $corner \{process $process vdd_v $vdd_v temp_c $temp_c"
        lappend lines "        ron_ohm_um $ron_ohm_um"
        lappend lines "        ron_rf_ohm_um $ron_rf_ohm_um"
        lappend lines "        cdd_on_ff_per_um $cdd_on_ff_per_um"
        lappend lines "        coff_ff_per_um {$coff_ff_per_um}"
        lappend lines "        goff_us_per_um {$goff_us_per_um}\}"
    }
    lappend lines "\}"
    return [lmap line $lines {string cat $indent $line}]
}

proc geometry_text {device data} {
    dict with data {}
    set width [format %.5g [expr {$wf_um * $fingers}]]
    return "$device w=${width}u l=${l_um}u ng=$fingers"
}

# One braced row a VDS, inside a corner
proc grid_lines {key rows} {
    set lines [list "        $key \{"]
    foreach row $rows {
        lappend lines "            {$row}"
    }
    lappend lines "        \}"
    return $lines
}

# WRITE THE TABLES
dict with geometry {}
set width [format %.5g [expr {$wf_um * $fingers}]]
set lines [list \
    "# Generated by sizing/tech/characterise.sp, run once a corner by sizing/tech/characterise.tcl. Remake with \"tclsh sizing/tech/characterise.tcl\" from the project root." \
    "# Characterised as $device w=${width}u l=${l_um}u ng=$fingers, source and body at 0 V. Per-um values are divided by the total width of $width um." \
    "# Capacitances come from the imaginary part of the terminal current in a [format %g [expr {$ac_hz / 1e6}]] MHz .ac run, with the other terminals on ideal sources." \
    "kit ihp-sg13g2" \
    "device $device" \
    "l_um $l_um" \
    "wf_char_um $wf_um" \
    "wf_range_um {$wf_range}" \
    "vgs_v {$vgs_v}" \
    "vds_v {$vds_v}" \
    "corners \{"]
dict for {corner data} $table_corners {
    dict with data {}
    lappend lines "    $corner \{process $process vdd_v $vdd_v temp_c $temp_c"
    lappend lines {*}[grid_lines id_ma_per_um $id_ma_per_um]
    lappend lines "        cgg_ff_per_um {$cgg_ff_per_um}"
    lappend lines "        cdd_on_ff_per_um {$cdd_on_ff_per_um}"
    lappend lines "        cdd_off_ff_per_um {$cdd_off_ff_per_um}"
    lappend lines {*}[grid_lines cgg_grid_ff_per_um $cgg_grid_ff_per_um]
    lappend lines {*}[grid_lines cgd_grid_ff_per_um $cgd_grid_ff_per_um]
    lappend lines "        ron_ohm_um $ron_ohm_um\}"
}
lappend lines "\}"

set lv_switch [dict get $switch_tables sg13_lv_nmos]
lappend lines \
    "# The switch entry comes from sizing/tech/switch.sp as [geometry_text sg13_lv_nmos $lv_switch], like sg13_hv_nmos.tcl." \
    "switch \{" \
    {*}[switch_lines sg13_lv_nmos $lv_switch "    "] \
    "\}"

set cx_device [dict get $cx_setting device]
set cx_l_um [dict get $cx_setting l_um]
set cx_wf_um [dict get $cx_setting wf_um]
set cx_fingers [dict get $cx_setting fingers]
set cx_width [format %.5g [expr {$cx_wf_um * $cx_fingers}]]
set cx_rsq_device "w=[dict get $cx_setting rsq_w_um]u l=[dict get $cx_setting rsq_l_um]u"
set cx_rsq_mv [format %g [expr {[dict get $cx_setting rsq_vds_v] * 1e3}]]
lappend lines \
    "# The cx entry comes from sizing/tech/cx.sp as $cx_device w=${cx_width}u l=${cx_l_um}u ng=$cx_fingers, drain and source on X and body at 0 V, with Rsq from a $cx_rsq_device device at $cx_rsq_mv mV. Remake with \"tclsh sizing/tech/characterise.tcl\"." \
    "cx \{" \
    "    kit ihp-sg13g2" \
    "    device $cx_device" \
    "    l_um $cx_l_um" \
    "    wf_char_um $cx_wf_um" \
    "    fcarrier_hz $fcarrier_hz" \
    "    vgx_v {$cx_axis}" \
    "    vx_on_v $cx_vx_on" \
    "    vx_off_v $cx_vx_off" \
    "    corners \{"
dict for {corner data} $cx_corners {
    dict with data {}
    lappend lines "        $corner \{process $process vdd_v $vdd_v temp_c $temp_c"
    dict for {state figures} $states {
        set lead "            $state \{"
        set figure_lines [lmap {figure values} $figures {string cat "$figure {$values}"}]
        lappend lines "$lead[lindex $figure_lines 0]"
        foreach figure_line [lrange $figure_lines 1 end] {
            lappend lines "[string repeat " " [string length $lead]]$figure_line"
        }
        lset lines end "[lindex $lines end]\}"
    }
    lset lines end "[lindex $lines end]\}"
}
lappend lines "    \}" "\}"

set hv_switch [dict get $switch_tables sg13_hv_nmos]
set hv_width [format %.5g [expr {[dict get $hv_switch wf_um] * [dict get $hv_switch fingers]}]]
set hv_lines [list \
    "# Generated by sizing/tech/switch.sp, run once a corner by sizing/tech/characterise.tcl. Remake with \"tclsh sizing/tech/characterise.tcl\" from the project root." \
    "# Characterised as [geometry_text sg13_hv_nmos $hv_switch] from drain to VSS, source and body at 0 V. Per-um values are divided by the total width of $hv_width um." \
    "# Ron is the DC value at VDS = 50 mV. The rest comes from the drain current in a one-point [format %g [expr {$fcarrier_hz / 1e6}]] MHz .ac run, with the other terminals on ideal sources." \
    "# The model's gate and bulk resistances do not scale with the finger count, so the 2.4 GHz figures per um hold near this width only." \
    {*}[switch_lines sg13_hv_nmos $hv_switch ""]]

# Both tables are renamed into place only once both are written
set files [dict create $out [join $lines \n] $hv_out [join $hv_lines \n]]
dict for {file text} $files {
    set handle [open $file.partial w]
    puts $handle $text
    close $handle
}
dict for {file text} $files {
    file rename -force $file.partial $file
}

puts "characterise: wrote $out and $hv_out in [expr {([clock milliseconds] - $start) / 1000.0}] s"
