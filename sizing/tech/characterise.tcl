set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set deck [file join $here characterise.sp]

set options [dict create \
    -out [file join $here sg13_lv_nmos.tcl] \
    -run [file join $root build tech]]
foreach {name value} $argv {
    if {![dict exists $options $name] || $value eq ""} {
        puts stderr "usage: tclsh sizing/tech/characterise.tcl ?-out FILE? ?-run DIR?"
        exit 2
    }
    dict set options $name [file normalize $value]
}
set out [dict get $options -out]
set run [dict get $options -run]

set corners {
    tt           {process tt vdd_v 1.2  temp_c 27}
    ss_hot_low   {process ss vdd_v 1.14 temp_c 85}
    ff_cold_high {process ff vdd_v 1.26 temp_c -40}
}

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
proc finger_width_range {parm_file} {
    if {![file readable $parm_file]} {
        fail "cannot read $parm_file"
    }
    set text [read_text $parm_file]
    set model [string first ".model sg13g2_lv_nmos_psp " $text]
    if {$model < 0} {
        fail "$parm_file has no .model sg13g2_lv_nmos_psp"
    }
    set ranges [regexp -all -inline \
        {Valid range for model:[^\n]*\n\*\s*W\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um} \
        [string range $text 0 $model]]
    if {[llength $ranges] == 0} {
        fail "$parm_file gives no W range ahead of sg13g2_lv_nmos_psp"
    }
    return [lrange $ranges end-1 end]
}

# ONE CORNER
proc run_corner {folder process temp vdd} {
    global deck ngspice_dir
    file mkdir $folder
    file delete -force [file join $folder corner.txt]
    if {![file readable [file join $ngspice_dir .spiceinit]]} {
        fail "no .spiceinit under $ngspice_dir"
    }
    file copy -force [file join $ngspice_dir .spiceinit] $folder

    set handle [open [file join $folder corner.inc] w]
    puts $handle ".lib cornerMOSlv.lib mos_$process"
    puts $handle ".temp $temp"
    puts $handle ".csparam vdd = $vdd"
    close $handle

    # ngspice finds corner.inc and .spiceinit in its working folder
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
    return [file join $folder corner.txt]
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

proc read_corner {file} {
    if {![file readable $file]} {
        fail "ngspice wrote no $file"
    }
    set lines [split [string trim [read_text $file]] \n]
    if {[lindex $lines end] ne "end"} {
        fail "$file is incomplete"
    }

    set raw [dict create id_vds {} id_ma_per_um {}]
    foreach line [lrange $lines 0 end-1] {
        set key [lindex $line 0]
        if {$key eq "id_ma_per_um"} {
            dict lappend raw id_vds [lindex $line 1]
            dict lappend raw id_ma_per_um [lrange $line 2 end]
        } else {
            dict set raw $key [lrange $line 1 end]
        }
    }
    foreach key {device l_um wf_um fingers vdd_v vgs_v vds_v ac_hz ron_ohm_um
                 cgg_ff_per_um cdd_on_ff_per_um cdd_off_ff_per_um} {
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
    set rows [dict get $raw id_ma_per_um]
    if {[llength $rows] != $vds_count} {
        fail "$file: [llength $rows] id_ma_per_um rows for $vds_count VDS values"
    }
    if {[numbers $file id_ma_per_um [dict get $raw id_vds] $vds_count] ne [dict get $result vds_v]} {
        fail "$file: id_ma_per_um rows are not in vds_v order"
    }
    dict set result id_ma_per_um {}
    foreach row $rows {
        dict lappend result id_ma_per_um [numbers $file id_ma_per_um $row $vgs_count]
    }
    dict set result cgg_ff_per_um [numbers $file cgg_ff_per_um [dict get $raw cgg_ff_per_um] $vgs_count]
    foreach key {cdd_on_ff_per_um cdd_off_ff_per_um} {
        dict set result $key [numbers $file $key [dict get $raw $key] $vds_count]
    }
    return $result
}

# RUN ALL CORNERS
set start [clock milliseconds]
set parm_file [file join $ngspice_dir models sg13g2_moslv_parm.lib]
set wf_range [finger_width_range $parm_file]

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
        ron_ohm_um [dict get $result ron_ohm_um]]
}

# WRITE THE TABLE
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
    lappend lines "        id_ma_per_um \{"
    foreach row $id_ma_per_um {
        lappend lines "            {$row}"
    }
    lappend lines "        \}"
    lappend lines "        cgg_ff_per_um {$cgg_ff_per_um}"
    lappend lines "        cdd_on_ff_per_um {$cdd_on_ff_per_um}"
    lappend lines "        cdd_off_ff_per_um {$cdd_off_ff_per_um}"
    lappend lines "        ron_ohm_um $ron_ohm_um\}"
}
lappend lines "\}"

set partial $out.partial
set handle [open $partial w]
puts $handle [join $lines \n]
close $handle
file rename -force $partial $out

puts "characterise: wrote $out in [expr {([clock milliseconds] - $start) / 1000.0}] s"
