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

# NMOS decoupling tile of rows of fingers, all strips on the lower terminal and the gates on the
# upper one. Channel j lies below row j and holds row j - 1's upper poly bus, row j's p+ tap and
# row j's lower poly bus. The last channel closes the tile with a tap of its own. Sizes are in nm
# from the tile's lower-left corner, channel positions from the top of the row below.
proc geometry::moscap {fingers rows width length} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "moscap: fingers must be an even count of at least 2, not $fingers"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "moscap: rows must be a positive count, not $rows"
    }
    foreach {value what} [list $width width $length length] {
        if {![string is integer -strict $value] || $value % 5} {
            error "moscap: $what of $value nm is off the 5 nm grid"
        }
    }
    if {$width < 300} {
        error "moscap: a finger of $width nm holds no contact"
    }
    if {$length < 130} {
        error "moscap: a gate of $length nm is under the kit's 130 nm (Gat.a)"
    }

    # CHANNEL
    # Poly reaches 180 nm past the diffusion (Gat.c) into a 300 nm bus, and the tap keeps
    # 180 nm from either bus.
    set upper_bus {180 480}
    set tap {660 960}
    set lower_bus {1140 1440}
    set channel 1620
    set riser {200 1420}
    set island {500 1120}
    set hole {200 1420}

    # The Metal5 between two channels' holes must stay under the 30 um of Slt.c. Below that
    # width the taps on both sides of a row keep all of it within LU.b.
    if {$width + 2 * [lindex $hole 0] > 30000} {
        error "moscap: a finger of $width nm leaves more than 30 um of Metal5 between channels (Slt.c)"
    }

    # HORIZONTAL PLAN
    # Gate k starts at first + k * pitch. The 380 nm and 340 nm strips are the ones that
    # corenet::junctions writes ad, as, pd and ps from.
    set first 340
    set pitch [expr {$length + 380}]
    set right [expr {2 * $first + $fingers * $length + ($fingers - 1) * 380}]
    set centres [list 150]
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend centres [expr {$first + $k * $pitch - 190}]
    }
    # A strip's Metal2 to Metal4 keeps 240 nm from the next one (M2.e). Under 390 nm wide
    # 210 nm will do (M2.b), so short gates still get the 300 nm that a via needs.
    set stripe [expr {max(300, min($pitch - 240, 1200)) / 10 * 10}]
    # Rows too short for a strip's own Metal1 or Metal2 to reach the minimum area (M1.d, M2.d)
    # take Metal1 to Metal5 as one plate across the row.
    set plate [expr {260 * ($width - 40) < 90000 || $stripe * ($width - 80) < 144000}]

    # VERTICAL PLAN
    set bottom [expr {-[lindex $island 0]}]
    set diffusion {}
    set channels {}
    for {set j 0} {$j <= $rows} {incr j} {
        lappend channels [expr {$bottom + $j * ($width + $channel)}]
        if {$j < $rows} {
            lappend diffusion [expr {[lindex $channels end] + $channel}]
        }
    }
    set top [expr {[lindex $channels end] + [lindex $island 1]}]

    # GATE ISLANDS
    # Islands of at most four TopVia1 stay far under the 10 um run of M5.f, so their holes
    # need 240 nm of clearance (M5.e) and not 600 nm.
    set cuts [expr {max(1, min(4, ($right + 220) / 840))}]
    set island_length [expr {$cuts * 840 - 220}]
    set count [expr {($right - $island_length) / ($island_length + 1600) + 1}]
    set islands {}
    if {$count == 1} {
        lappend islands [expr {($right - $island_length) / 10 * 5}]
    } else {
        for {set k 0} {$k < $count} {incr k} {
            lappend islands [expr {($right - $island_length) * $k / ($count - 1) / 5 * 5}]
        }
    }

    # TOPMETAL1 SLITS
    # One slit along each row keeps the shared TopMetal1 sheet under Slt.c. It stays 1 um
    # from every TopVia1 and leaves 1640 nm of sheet at the tile's sides (TM1.a). Rows under
    # 2440 nm and tiles under 3720 nm wide get none, so large arrays of them are past Slt.c.
    set slit {}
    set slit_height [expr {min(2800, $width - 800) / 10 * 10}]
    if {$slit_height >= 1640 && $right - 2080 >= 1640} {
        set slit_low [expr {($width - $slit_height) / 10 * 5}]
        set slit [list 1040 $slit_low [expr {$right - 1040}] [expr {$slit_low + $slit_height}]]
    }

    return [dict create size [list $right $top] first $first pitch $pitch centres $centres \
        stripe $stripe plate $plate diffusion $diffusion channels $channels channel $channel \
        upper_bus $upper_bus lower_bus $lower_bus tap $tap riser $riser island $island hole $hole \
        islands $islands island_length $island_length slit $slit]
}
