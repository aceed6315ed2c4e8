namespace eval geometry {
    namespace export nm snap need need_nm
}

proc geometry::nm {value what} {
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 5} {
        error "$what of $value um is off the 5 nm grid"
    }
    return $nm
}

proc geometry::snap {nm {grid 10}} {
    return [expr {(($nm + $grid - 1) / $grid) * $grid}]
}

proc geometry::need {params strap key} {
    return [dict get $params straps $strap $key]
}

proc geometry::need_nm {params key args} {
    set most 0
    foreach strap $args {
        set most [expr {max($most, [need $params $strap $key])}]
    }
    return [snap [expr {int(ceil($most * 1000.0 - 1e-6))}]]
}

# Drawn dimensions in nm of one period of the stacked row, from the parameter file's sizes and
# strap table. The tiling script and the netlist writer both take them from here.
# Rows of contacts a strip of a finger of the given width (nm) holds
proc geometry::contact_rows {width} {
    return [expr {($width - 140 + 180) / 340}]
}

proc geometry::fingers {m1_um m2_um} {
    foreach {key value} [list m1_wf_um $m1_um m2_wf_um $m2_um] {
        if {[contact_rows [nm $value $key]] < 1} {
            error "$key of $value um is under the 0.3 um that a contact needs"
        }
    }
}

proc geometry::stack {params} {
    set nf [dict get $params nf]
    set l [nm [dict get $params l_um] l_um]
    set w1 [nm [dict get $params m1_wf_um] m1_wf_um]
    set w2 [nm [dict get $params m2_wf_um] m2_wf_um]
    set wmax [expr {max($w1, $w2)}]
    set strips_drain [expr {$nf / 2}]
    set strips_source [expr {2 * ($nf / 2 + 1)}]

    # Contact columns for the strip that needs most; a 300 nm finger takes one row
    fingers [dict get $params m1_wf_um] [dict get $params m2_wf_um]
    set rows_source [contact_rows $w1]
    set rows_drain [contact_rows $w2]
    set columns 1
    while {$columns * $rows_source < [need $params source_strip contacts]
            || $columns * $rows_drain < [need $params drain_strip contacts]} {
        incr columns
    }
    set space [expr {$columns > 4 ? 200 : 180}]
    set c [expr {$columns * 160 + ($columns - 1) * $space + 220}]

    # Strip widths: the strip's own need or its share of the whole
    foreach level {1 2 3 4 5} {
        set key metal${level}_um
        set share [expr {max(double([need $params drain $key]) / $strips_drain,
            double([need $params source $key]) / $strips_source)}]
        set metal$level [expr {max([need_nm $params $key drain_strip source_strip],
            [snap [expr {int(ceil($share * 1000.0 - 1e-6))}]], 300)}]
    }
    set metal1 [expr {max($metal1, $c - 120)}]
    set metal5 [expr {max($metal5, 620)}]
    while {$metal2 * ($wmax - 140) < 144000} {
        incr metal2 10
    }

    # Half pitch, source strip to drain strip
    set bridge_contacts [expr {($c + 2 * $l - 140 + 180) / 340}]
    set island_half [expr {($bridge_contacts * 340 - 180) / 2 + 50}]
    set half [expr {$c + 2 * $l + ($w1 == $w2 ? 230 : 300)}]
    set half [expr {max($half, $metal1 + ($metal1 > 300 ? 220 : 180))}]
    foreach level {2 3 4 5} {
        set width [set metal$level]
        set half [expr {max($half, $width + ($width > 390 ? 240 : 210))}]
    }
    set half [snap [expr {max($half, $metal1 / 2 + $island_half + 220)}]]
    set junction [expr {$half - $c - 2 * $l}]

    return [dict create nf $nf l $l w1 $w1 w2 $w2 wmax $wmax \
        strips_drain $strips_drain strips_source $strips_source c $c \
        metal1 $metal1 metal2 $metal2 metal3 $metal3 metal4 $metal4 metal5 $metal5 \
        island_half $island_half half $half pitch [expr {2 * $half}] \
        junction $junction step [expr {$junction - 230}]]
}

# Junction area (um2) and perimeter (um) of every finger, as Magic extracts them. Magic counts
# the whole outline of a diffusion region, gate edges included, and splits the region's area and
# perimeter equally between the devices that border it. The outer source strip of each side has
# one device, every other strip and every m1-m2 junction two.
proc geometry::junctions {params} {
    set drawn [stack $params]
    foreach key {c w1 w2 junction step} {
        set $key [expr {[dict get $drawn $key] / 1000.0}]
    }
    set low [expr {min($w1, $w2)}]
    set high [expr {max($w1, $w2)}]

    # REGIONS
    set source [list [expr {$c * $w1}] [expr {2.0 * ($c + $w1)}]]
    set drain [list [expr {$c * $w2}] [expr {2.0 * ($c + $w2)}]]
    set stepped [list [expr {$junction * $low + ($junction - $step) * ($high - $low)}] \
        [expr {2.0 * ($junction + $high)}]] ;# an L has the outline of its bounding box

    set half {{region} {lmap value $region {expr {$value / 2.0}}}}
    lassign [apply $half $source] source_area source_perimeter
    lassign $source end_area end_perimeter
    lassign [apply $half $drain] drain_area drain_perimeter
    lassign [apply $half $stepped] junction_area junction_perimeter

    return [dict create \
        m1_end [dict create ad $junction_area as $end_area pd $junction_perimeter ps $end_perimeter] \
        m1 [dict create ad $junction_area as $source_area pd $junction_perimeter ps $source_perimeter] \
        m2 [dict create ad $drain_area as $junction_area pd $drain_perimeter ps $junction_perimeter]]
}

# Rows of the off-state switch: the fewest rows of an even finger count, each short enough to
# stand beside the Cx grid (170 fingers of a 510 nm pitch).
proc geometry::switch_rows {fingers} {
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        if {$fingers % $rows == 0 && ($fingers / $rows) % 2 == 0 && $fingers / $rows <= 170} {
            return $rows
        }
    }
    error "no even split of $fingers switch fingers into rows of at most 170"
}

# Finger count of a switch that needs at least the given count: the fewest rows of at most 170,
# each row an even count, so that switch_rows splits it back the same way.
proc geometry::switch_fingers {needed} {
    set rows [expr {max(1, int(ceil($needed / 170.0)))}]
    set per_row [expr {int(ceil(double($needed) / $rows))}]
    incr per_row [expr {$per_row % 2}]
    return [expr {$rows * $per_row}]
}
