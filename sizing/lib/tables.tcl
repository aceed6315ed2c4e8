namespace eval tables {
    variable corner_names {tt ss_hot_low ff_cold_high}
}

proc tables::read_lv {path} {
    variable corner_names
    set table [dictfile::read $path]

    foreach key {kit device} {
        if {![dict exists $table $key]} {
            error "$path: key '$key' is missing"
        }
    }
    dictfile::number $path $table l_um
    dictfile::number $path $table wf_char_um
    set range [dictfile::numbers $path $table wf_range_um 2]
    if {[lindex $range 0] >= [lindex $range 1]} {
        error "$path: key 'wf_range_um' is not an increasing pair: '$range'"
    }
    set vgs [dictfile::numbers $path $table vgs_v]
    set vds [dictfile::numbers $path $table vds_v]
    ascending $path vgs_v $vgs
    ascending $path vds_v $vds

    foreach corner $corner_names {
        if {![dict exists $table corners $corner]} {
            error "$path: corner '$corner' is missing"
        }
        foreach key {vdd_v temp_c ron_ohm_um} {
            dictfile::number $path $table [list corners $corner $key]
        }
        set rows [dict get $table corners $corner id_ma_per_um]
        if {[llength $rows] != [llength $vds]} {
            error "$path: key 'corners.$corner.id_ma_per_um' has [llength $rows] rows, [llength $vds] expected"
        }
        for {set row 0} {$row < [llength $vds]} {incr row} {
            set line [dict create id_ma_per_um.$row [lindex $rows $row]]
            dictfile::numbers "$path: corner $corner" $line id_ma_per_um.$row [llength $vgs]
        }
        dictfile::numbers $path $table [list corners $corner cgg_ff_per_um] [llength $vgs]
        dictfile::numbers $path $table [list corners $corner cdd_on_ff_per_um] [llength $vds]
        dictfile::numbers $path $table [list corners $corner cdd_off_ff_per_um] [llength $vds]
    }
    dict set table path $path
    return $table
}

proc tables::ascending {path key values} {
    set last {}
    foreach value $values {
        if {$last ne {} && $value <= $last} {
            error "$path: key '$key' is not ascending"
        }
        set last $value
    }
}

# Index and fraction of x within an ascending grid
proc tables::locate {grid x what path} {
    set count [llength $grid]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$x < $low - 1e-12 || $x > $high + 1e-12} {
        error "$path: $what = $x lies outside the table ($low to $high)"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$x <= [lindex $grid [expr {$index + 1}]]} break
    }
    set left [lindex $grid $index]
    set right [lindex $grid [expr {$index + 1}]]
    return [list $index [expr {($x - $left) / ($right - $left)}]]
}

# Drain current density (mA/um) at one corner, bilinear in VGS and VDS
proc tables::id {table corner vgs vds} {
    set path [dict get $table path]
    lassign [locate [dict get $table vgs_v] $vgs VGS $path] column across
    lassign [locate [dict get $table vds_v] $vds VDS $path] row down
    set rows [dict get $table corners $corner id_ma_per_um]
    set values {}
    foreach index [list $row [expr {$row + 1}]] {
        set line [lindex $rows $index]
        set left [lindex $line $column]
        set right [lindex $line [expr {$column + 1}]]
        lappend values [expr {$left + $across * ($right - $left)}]
    }
    lassign $values lower upper
    return [expr {$lower + $down * ($upper - $lower)}]
}

# Gate voltage that gives a current density at one VDS, by bisection
proc tables::vgs_for_id {table corner id vds} {
    set grid [dict get $table vgs_v]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$id <= [tables::id $table $corner $low $vds] || $id >= [tables::id $table $corner $high $vds]} {
        error "[dict get $table path]: current density $id mA/um is outside the table at corner $corner"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[tables::id $table $corner $middle $vds] < $id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc tables::corner {table corner key} {
    return [dict get $table corners $corner $key]
}
