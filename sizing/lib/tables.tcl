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
        foreach value [concat {*}[grid $path $table $corner cgg_grid_ff_per_um $vds [llength $vgs]]] {
            if {$value <= 0} {
                error "$path: key 'corners.$corner.cgg_grid_ff_per_um' holds a value that is not positive: '$value'"
            }
        }
        grid $path $table $corner cgd_grid_ff_per_um $vds [llength $vgs]
    }
    read_switch $path $table switch
    read_cx $path $table
    dict set table path $path
    return $table
}

# Corner grid laid out like id_ma_per_um, one row a VDS of the axis
proc tables::grid {path table corner key vds columns} {
    set name corners.$corner.$key
    if {![dict exists $table corners $corner $key]} {
        error "$path: key '$name' is missing"
    }
    set rows [dict get $table corners $corner $key]
    if {[catch {llength $rows} count]} {
        error "$path: key '$name' is not a list of rows"
    }
    if {$count != [llength $vds]} {
        error "$path: key '$name' has $count rows, [llength $vds] expected"
    }
    foreach row $rows volts $vds {
        if {[catch {llength $row} count]} {
            error "$path: key '$name' row at VDS = $volts V is not a list of numbers"
        }
        if {$count != $columns} {
            error "$path: key '$name' row at VDS = $volts V has $count values, $columns expected"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path: key '$name' row at VDS = $volts V holds a value that is not a number: '$value'"
            }
        }
    }
    return $rows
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

# Index and fraction of x within an ascending grid: the least index below the last whose next
# point is at or above x, by bisection
proc tables::locate {grid x what path} {
    set high [expr {[llength $grid] - 2}]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$x < $first - 1e-12 || $x > $last + 1e-12} {
        error "$path: $what = $x lies outside the table ($first to $last)"
    }
    set low 0
    while {$low < $high} {
        set middle [expr {($low + $high) >> 1}]
        if {$x <= [lindex $grid $middle+1]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    set left [lindex $grid $low]
    set right [lindex $grid $low+1]
    return [list $low [expr {($x - $left) / ($right - $left)}]]
}

# One grid of rows (VDS) by columns (VGS), bilinear between the points that locate found
proc tables::bilinear {rows row down column across} {
    set line [lindex $rows $row]
    set left [lindex $line $column]
    set lower [expr {$left + $across * ([lindex $line $column+1] - $left)}]
    set line [lindex $rows $row+1]
    set left [lindex $line $column]
    set upper [expr {$left + $across * ([lindex $line $column+1] - $left)}]
    return [expr {$lower + $down * ($upper - $lower)}]
}

# Drain current density (mA/um) at one corner, bilinear in VGS and VDS
proc tables::id {table corner vgs vds} {
    set path [dict get $table path]
    lassign [locate [dict get $table vgs_v] $vgs VGS $path] column across
    lassign [locate [dict get $table vds_v] $vds VDS $path] row down
    return [bilinear [dict get $table corners $corner id_ma_per_um] $row $down $column $across]
}

# Gate capacitance and gate-to-drain capacitance (fF/um) at one corner, bilinear in VGS and VDS.
# The junction under the cascode swings to near 0 V, below the first VDS row (0.05 V), so a VDS
# under that row is taken at it. Any other point off the axes is refused.
proc tables::gate_caps {table corner vgs vds} {
    set path [dict get $table path]
    if {![dict exists $table corners $corner]} {
        error "$path: corner '$corner' is missing"
    }
    set vds_axis [dict get $table vds_v]
    set vds [expr {max($vds, [lindex $vds_axis 0])}]
    lassign [locate [dict get $table vgs_v] $vgs VGS $path] column across
    lassign [locate $vds_axis $vds VDS $path] row down

    set result {}
    foreach {name key} {cgg_ff_per_um cgg_grid_ff_per_um cgd_ff_per_um cgd_grid_ff_per_um} {
        dict set result $name [bilinear [dict get $table corners $corner $key] $row $down $column $across]
    }
    return $result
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

# SWITCH TABLES
# With within set, data is the enclosing table and the switch dict sits under that
# key, so errors give the key path as it reads in the file.
proc tables::read_switch {path data {within {}}} {
    variable corner_names
    if {$within ne {} && ![dict exists $data {*}$within]} {
        error "$path: key '[join $within .]' is missing"
    }
    foreach name {kit device corners} {
        if {![dict exists $data {*}$within $name]} {
            error "$path: key '[join [list {*}$within $name] .]' is missing"
        }
    }
    foreach name {l_um wf_char_um fcarrier_hz} {
        positive $path $data [list {*}$within $name]
    }
    set range [dictfile::numbers $path $data [list {*}$within wf_range_um] 2]
    if {[lindex $range 0] <= 0 || [lindex $range 0] >= [lindex $range 1]} {
        error "$path: key '[join [list {*}$within wf_range_um] .]' is not an increasing pair of widths: '$range'"
    }
    set axis [dictfile::numbers $path $data [list {*}$within vds_off_v]]
    if {[llength $axis] < 2 || [lindex $axis 0] < 0} {
        error "$path: key '[join [list {*}$within vds_off_v] .]' needs two or more drain voltages from 0 V up"
    }
    ascending $path [join [list {*}$within vds_off_v] .] $axis

    set corners [dict get $data {*}$within corners]
    if {[catch {dict keys $corners} names] || [lsort $names] ne [lsort $corner_names]} {
        error "$path: key '[join [list {*}$within corners] .]' does not hold exactly the corners $corner_names"
    }
    foreach corner $corner_names {
        set place [list {*}$within corners $corner]
        if {![dict exists $data {*}$place process]} {
            error "$path: key '[join [list {*}$place process] .]' is missing"
        }
        dictfile::number $path $data [list {*}$place temp_c]
        foreach name {vdd_v ron_ohm_um ron_rf_ohm_um cdd_on_ff_per_um} {
            positive $path $data [list {*}$place $name]
        }
        foreach name {coff_ff_per_um goff_us_per_um} {
            set values [dictfile::numbers $path $data [list {*}$place $name] [llength $axis]]
            foreach value $values {
                if {$value <= 0} {
                    error "$path: key '[join [list {*}$place $name] .]' holds a value that is not positive: '$value'"
                }
            }
        }
    }
    return [dict get $data {*}$within]
}

proc tables::positive {path data key} {
    set value [dictfile::number $path $data $key]
    if {$value <= 0} {
        error "$path: key '[join $key .]' is not positive: '$value'"
    }
    return $value
}

proc tables::read_hv {path} {
    return [read_switch $path [dictfile::read $path]]
}

# Off capacitance (fF/um) and conductance (uS/um) at one drain voltage, linear on the axis
proc tables::switch_off {path switch corner vds} {
    if {![dict exists $switch corners $corner]} {
        error "$path: corner '$corner' is missing"
    }
    lassign [locate [dict get $switch vds_off_v] $vds VDS $path] index fraction
    set result {}
    foreach key {coff_ff_per_um goff_us_per_um} {
        set values [dict get $switch corners $corner $key]
        set left [lindex $values $index]
        set right [lindex $values [expr {$index + 1}]]
        dict set result $key [expr {$left + $fraction * ($right - $left)}]
    }
    return $result
}

# CX INVERSION CAPACITOR
# data is the lv table, so errors name keys from cx down as they read in the file.
proc tables::read_cx {path data} {
    variable corner_names
    if {![dict exists $data cx]} {
        error "$path: key 'cx' is missing"
    }
    foreach name {kit device corners} {
        if {![dict exists $data cx $name]} {
            error "$path: key 'cx.$name' is missing"
        }
    }
    foreach name {l_um wf_char_um fcarrier_hz} {
        positive $path $data [list cx $name]
    }
    set axis [dictfile::numbers $path $data {cx vgx_v}]
    if {[llength $axis] < 2} {
        error "$path: key 'cx.vgx_v' needs two or more gate-to-X voltages"
    }
    ascending $path cx.vgx_v $axis
    dictfile::number $path $data {cx vx_on_v}
    dictfile::number $path $data {cx vx_off_v}

    set corners [dict get $data cx corners]
    if {[catch {dict keys $corners} names] || [lsort $names] ne [lsort $corner_names]} {
        error "$path: key 'cx.corners' does not hold exactly the corners $corner_names"
    }
    foreach corner $corner_names {
        set place [list cx corners $corner]
        if {![dict exists $data {*}$place process]} {
            error "$path: key '[join [list {*}$place process] .]' is missing"
        }
        dictfile::number $path $data [list {*}$place temp_c]
        positive $path $data [list {*}$place vdd_v]
        foreach state {on off} {
            foreach name {c_ff_per_um g_us_per_um cgb_ff_per_um cxb_ff_per_um rsq_ohm} {
                set key [list {*}$place $state $name]
                set values [dictfile::numbers $path $data $key [llength $axis]]
                if {$name eq "g_us_per_um"} continue
                foreach value $values {
                    if {$value <= 0} {
                        error "$path: key '[join $key .]' holds a value that is not positive: '$value'"
                    }
                }
            }
        }
    }
    return [dict get $data cx]
}

# The five figures of one state at a gate-to-X voltage, linear on the axis
proc tables::cx_at {path cx corner state vgx} {
    if {![dict exists $cx corners $corner]} {
        error "$path: corner '$corner' is missing"
    }
    if {![dict exists $cx corners $corner $state]} {
        error "$path: state '$state' is missing at corner $corner"
    }
    lassign [locate [dict get $cx vgx_v] $vgx VGX $path] index fraction
    set result {}
    foreach key {c_ff_per_um g_us_per_um cgb_ff_per_um cxb_ff_per_um rsq_ohm} {
        set values [dict get $cx corners $corner $state $key]
        set left [lindex $values $index]
        set right [lindex $values [expr {$index + 1}]]
        dict set result $key [expr {$left + $fraction * ($right - $left)}]
    }
    return $result
}

# Channel of fingers contacted on both sides, Rsq L / (12 W) a finger, all in parallel
proc tables::cx_channel_ohm {rsq l_um wf_um fingers} {
    return [expr {$rsq * $l_um / (12.0 * $wf_um) / $fingers}]
}
