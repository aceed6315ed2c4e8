package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
configure -tmpdir [file join $root build tests tech]
source sizing/lib/dictfile.tcl
source sizing/lib/tables.tcl

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set kit_root $env(PDK_ROOT)
set ngspice_dir [file join $kit_root ihp-sg13g2 libs.tech ngspice]
set parm_file [file join $ngspice_dir models sg13g2_moslv_parm.lib]
set table_file sizing/tech/sg13_lv_nmos.tcl

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Table body after the leading comment lines, read without the project reader
proc plain_table {path} {
    set lines [split [read_text $path] \n]
    while {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# Runs the generator; returns {exit message}
proc characterise {args} {
    set status [catch {exec [info nameofexecutable] sizing/tech/characterise.tcl {*}$args} message]
    return [list $status $message]
}

set table [plain_table $table_file]

# TABLE LAYOUT
test layout-1.1 {the first line names the deck and the command that remakes the table} -body {
    set first [lindex [split [read_text $table_file] \n] 0]
    list [string match "*sizing/tech/characterise.sp*" $first] \
        [string match "*tclsh sizing/tech/characterise.tcl*" $first]
} -result {1 1}

test layout-1.2 {the body is a dict with exactly the keys the sizing tool reads} -body {
    list [dict keys $table] [dict keys [dict get $table corners]]
} -result {{kit device l_um wf_char_um wf_range_um vgs_v vds_v corners} {tt ss_hot_low ff_cold_high}}

test layout-1.3 {every corner holds its settings and lists of the axis lengths} -body {
    set vgs_count [llength [dict get $table vgs_v]]
    set vds_count [llength [dict get $table vds_v]]
    set result {}
    dict for {corner data} [dict get $table corners] {
        set rows [dict get $data id_ma_per_um]
        lappend result $corner [dict get $data process] [dict get $data vdd_v] [dict get $data temp_c] \
            [expr {[llength $rows] == $vds_count}] \
            [expr {[lsort -unique [lmap row $rows {llength $row}]] == $vgs_count}] \
            [expr {[llength [dict get $data cgg_ff_per_um]] == $vgs_count}] \
            [expr {[llength [dict get $data cdd_on_ff_per_um]] == $vds_count}] \
            [expr {[llength [dict get $data cdd_off_ff_per_um]] == $vds_count}] \
            [string is double -strict [dict get $data ron_ohm_um]]
    }
    set result
} -result {tt tt 1.2 27 1 1 1 1 1 1 ss_hot_low ss 1.14 85 1 1 1 1 1 1 ff_cold_high ff 1.26 -40 1 1 1 1 1 1}

test layout-1.4 {the sweep axes are the characterised ones} -body {
    list [llength [dict get $table vgs_v]] [lindex [dict get $table vgs_v] 0] \
        [lindex [dict get $table vgs_v] end] [dict get $table vds_v]
} -result {27 0 1.3 {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2}}

test layout-1.5 {the finger width range is the one in the kit's model file} -body {
    set text [read_text $parm_file]
    regexp {Valid range for model:[^\n]*\n\*\s*W\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um} $text -> low high
    expr {[dict get $table wf_range_um] eq [list $low $high]}
} -result 1

# AGAINST NGSPICE
test op-1.1 {tt at VGS = 1.0 V and VDS = 1.2 V matches a single .op within 0.5%} -body {
    set header [lindex [split [read_text $table_file] \n] 1]
    if {![regexp {(sg13_lv_nmos) w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)} $header -> device width length fingers]} {
        error "$table_file: line 2 gives no device geometry"
    }
    set folder [makeDirectory tech_op]
    file copy -force [file join $ngspice_dir .spiceinit] $folder
    write_text [file join $folder op.sp] [join [list \
        "tt point of the lv table" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "vg g 0 1.0" \
        "vd d 0 1.2" \
        "xm1 d g 0 0 $device w=${width}u l=${length}u ng=$fingers" \
        ".control" \
        "op" \
        "let id = -i(vd)" \
        "echo id_a \$&id > op.txt" \
        ".endc" \
        ".end" \
        ""] \n]
    set caller [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp >& op.log} message]
    cd $caller
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set line [read_text [file join $folder op.txt]]
    set simulated [expr {[lindex $line 1] * 1e3 / $width}]

    set column [lsearch -exact -real [dict get $table vgs_v] 1.0]
    set row [lsearch -exact -real [dict get $table vds_v] 1.2]
    set stored [lindex [dict get $table corners tt id_ma_per_um] $row $column]
    set error [expr {abs($stored - $simulated) / $simulated}]
    if {$error > 0.005} {
        error "table $stored mA/um, .op $simulated mA/um"
    }
    format %.4f $error
} -match regexp -result {^0\.00[0-4]\d$}

# CAPACITANCE UNITS
test cap-1.1 {tt Cgg at VGS = VDS = 1.2 V lies within a factor 1.5 of Cox times drawn L} -body {
    set text [read_text $parm_file]
    set nmos [string range $text [string first ".model sg13g2_lv_nmos_psp " $text] end]
    if {![regexp {toxo\s*=\s*'?([0-9.eE+-]+)} $nmos -> tox]} {
        error "$parm_file: no toxo for sg13g2_lv_nmos_psp"
    }
    set epsilon0 8.854e-12
    set cox_f_per_m2 [expr {3.9 * $epsilon0 / $tox}]
    set hand_ff_per_um [expr {$cox_f_per_m2 * [dict get $table l_um] * 1e-6 * 1e9}]
    set column [lsearch -exact -real [dict get $table vgs_v] 1.2]
    set simulated [lindex [dict get $table corners tt cgg_ff_per_um] $column]
    set ratio [expr {$simulated / $hand_ff_per_um}]
    list [format %.2f $hand_ff_per_um] [expr {$ratio > 1 / 1.5 && $ratio < 1.5}]
} -result {2.00 1}

test cap-1.3 {tt off-state Cdd at VDS = 1.2 V matches the PSP operating-point sum within 1%} -body {
    set header [lindex [split [read_text $table_file] \n] 1]
    regexp {(sg13_lv_nmos) w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)} $header -> device width length fingers
    set folder [makeDirectory tech_cdd]
    file copy -force [file join $ngspice_dir .spiceinit] $folder
    set probe "@n.xm1.nsg13_lv_nmos"
    write_text [file join $folder cdd.sp] [join [list \
        "tt off-state drain capacitance" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "vg g 0 0" \
        "vd d 0 1.2" \
        "xm1 d g 0 0 $device w=${width}u l=${length}u ng=$fingers" \
        ".control" \
        "op" \
        "let cdd = $probe\[cdd\] + $probe\[cgdol\] + $probe\[cjd\]" \
        "echo cdd_f \$&cdd > cdd.txt" \
        ".endc" \
        ".end" \
        ""] \n]
    set caller [pwd]
    cd $folder
    set status [catch {exec ngspice -b cdd.sp >& cdd.log} message]
    cd $caller
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set simulated [expr {[lindex [read_text [file join $folder cdd.txt]] 1] * 1e15 / $width}]
    set row [lsearch -exact -real [dict get $table vds_v] 1.2]
    set stored [lindex [dict get $table corners tt cdd_off_ff_per_um] $row]
    expr {abs($stored / $simulated - 1.0) < 0.01}
} -result 1

test ron-1.1 {Ron at every corner is 50 mV over the table current at VGS = vdd and VDS = 0.05 V, within 1%} -body {
    set lv [tables::read_lv $table_file]
    set off {}
    foreach corner {tt ss_hot_low ff_cold_high} {
        set vdd [tables::corner $lv $corner vdd_v]
        set hand [expr {0.05 / [tables::id $lv $corner [expr {min($vdd, 1.3)}] 0.05] * 1000.0}]
        set stored [tables::corner $lv $corner ron_ohm_um]
        if {abs($stored / $hand - 1.0) > 0.01} {
            lappend off $corner $stored $hand
        }
    }
    set off
} -result {}

test cap-1.2 {every capacitance in every corner lies between 0.3 and 3 fF/um} -body {
    set outside {}
    dict for {corner data} [dict get $table corners] {
        foreach key {cgg_ff_per_um cdd_on_ff_per_um cdd_off_ff_per_um} {
            foreach value [dict get $data $key] {
                if {$value < 0.3 || $value > 3} {
                    lappend outside $corner $key $value
                }
            }
        }
    }
    set outside
} -result {}

# READER
test reader-1.1 {the reader accepts the committed table} -body {
    set read [tables::read_lv $table_file]
    list [dict get $read device] [dict keys [dict get $read corners]]
} -result {sg13_lv_nmos {tt ss_hot_low ff_cold_high}}

test reader-1.2 {the reader rejects a garbled Id entry, naming the file and key} -body {
    set path tests/cases/tech_garbled.tcl
    list [catch {tables::read_lv $path} message] [string match "*$path*" $message] \
        [string match "*id_ma_per_um*" $message]
} -result {1 1 1}

test reader-1.3 {the reader rejects a truncated table, naming the file} -body {
    set path tests/cases/tech_truncated.tcl
    list [catch {tables::read_lv $path} message] [string match "*$path*" $message]
} -result {1 1}

# GENERATOR
test generate-1.1 {a fresh run reproduces the committed table} -body {
    set folder [makeDirectory tech_fresh]
    set out [file join $folder sg13_lv_nmos.tcl]
    lassign [characterise -out $out -run [file join $folder run]] status message
    if {$status} {
        error $message
    }
    expr {[read_text $out] eq [read_text $table_file]}
} -result 1

# Kit tree in the temporary folder that links to the real kit, with its own parameter file
proc kit_copy {name parm_text} {
    global ngspice_dir
    set kit [makeDirectory $name]
    file delete -force $kit
    set copy [file join $kit ihp-sg13g2 libs.tech ngspice]
    file mkdir [file join $copy models]
    file copy [file join $ngspice_dir .spiceinit] $copy
    file link -symbolic [file join $copy osdi] [file join $ngspice_dir osdi]
    foreach model [glob -directory [file join $ngspice_dir models] *] {
        if {[file tail $model] ne "sg13g2_moslv_parm.lib"} {
            file link -symbolic [file join $copy models [file tail $model]] $model
        }
    }
    write_text [file join $copy models sg13g2_moslv_parm.lib] $parm_text
    return $kit
}

test generate-1.2 {the finger width range follows the kit's model file} -body {
    set text [read_text $parm_file]
    set kit [kit_copy tech_kit_range [regsub {(W\s*=\s*\(\s*0\.15\s*-\s*)10(\s*\)um)} $text {\19.5\2}]]
    set out [file join $kit sg13_lv_nmos.tcl]
    set env(PDK_ROOT) $kit
    set result [characterise -out $out -run [file join $kit run]]
    set env(PDK_ROOT) $kit_root
    if {[lindex $result 0]} {
        error [lindex $result 1]
    }
    dict get [plain_table $out] wf_range_um
} -result {0.15 9.5}

test generate-1.3 {a model file without the width range stops the run and writes no table} -body {
    set text [read_text $parm_file]
    set kit [kit_copy tech_kit_norange [regsub -all -line {^\*\s*W\s*=.*$} $text {*}]]
    set out [file join $kit sg13_lv_nmos.tcl]
    set env(PDK_ROOT) $kit
    lassign [characterise -out $out -run [file join $kit run]] status message
    set env(PDK_ROOT) $kit_root
    list $status [string match "*sg13g2_moslv_parm.lib*W range*" $message] [file exists $out]
} -result {1 1 0}

test generate-1.4 {a kit root without the kit stops the run and writes no table} -body {
    set kit [makeDirectory tech_kit_empty]
    set out [file join $kit sg13_lv_nmos.tcl]
    set env(PDK_ROOT) $kit
    lassign [characterise -out $out -run [file join $kit run]] status message
    set env(PDK_ROOT) $kit_root
    list $status [string match "*$kit*" $message] [file exists $out]
} -result {1 1 0}

test generate-1.5 {an unknown option stops the run} -body {
    lindex [characterise -corner tt] 0
} -result 1

cleanupTests
