# Effective series resistance of one side's gate path, from the drawn widths and lengths of
# layout/pa_core.tcl's gate path file. Each part carries a share of the side's gate current and
# counts R times the share squared, which is what the gate swing sees: the core's parts carry it
# all or split it at the risers, and each unit's parts carry a unit's share.
#   line   L {layer w ...}        a straight piece, its layers side by side
#   spread L {layer w ...}        a bus fed from one end that gives its current out evenly: R / 3
#   taps   N {cut k}              N equal taps side by side, each through k cuts
#   cuts   {cut n ...}            a via stack, each level's n cuts side by side
#   bus    pieces taps feed       pieces {x0 x1 {layer w ...}}, one equal share to each tap
namespace eval gatepath {}

proc gatepath::sheet {wire layer} {
    if {![dict exists $wire ${layer}_ohm_sq]} {
        error "the kit's wire table has no sheet resistance for '$layer'"
    }
    return [dict get $wire ${layer}_ohm_sq]
}

# Conductance of one um of the layers side by side
proc gatepath::siemens_um {wire layers} {
    set g 0.0
    foreach {layer width} $layers {
        if {![string is double -strict $width] || $width <= 0} {
            error "layer $layer has width '$width', not a positive number of um"
        }
        set g [expr {$g + $width / [sheet $wire $layer]}]
    }
    if {$g <= 0} {
        error "a piece of the gate path has no layer"
    }
    return $g
}

proc gatepath::length {value} {
    if {![string is double -strict $value] || $value < 0} {
        error "length '$value' is not a length in um"
    }
    return $value
}

proc gatepath::cut_ohm {wire cut} {
    if {![dict exists $wire ${cut}_ohm]} {
        error "the kit's wire table has no resistance for a '$cut' cut"
    }
    return [dict get $wire ${cut}_ohm]
}

proc gatepath::count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what is '$value', not a positive count"
    }
    return $value
}

proc gatepath::line {wire length layers} {
    return [expr {[length $length] / [siemens_um $wire $layers]}]
}

proc gatepath::cuts {wire counts} {
    set r 0.0
    if {[llength $counts] == 0} {
        error "a via stack has no cuts"
    }
    foreach {cut n} $counts {
        set r [expr {$r + [cut_ohm $wire $cut] / [count $n "the $cut count"]}]
    }
    return $r
}

# Lumped taps on a bus fed at one point: the current past a point is the share of the taps
# beyond it, counted from the feed.
proc gatepath::bus {wire pieces taps feed} {
    set n [llength $taps]
    if {$n == 0} {
        error "a bus has no taps"
    }
    set edges [concat $taps [list $feed]]
    set spans {}
    foreach piece $pieces {
        lassign $piece x0 x1 layers
        if {![string is double -strict $x0] || ![string is double -strict $x1] || $x1 <= $x0} {
            error "bus piece '$piece' is not a span x0 < x1 in um"
        }
        lappend spans [list $x0 $x1 [siemens_um $wire $layers]]
        lappend edges $x0 $x1
    }
    set edges [lsort -real -unique $edges]
    set r 0.0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set middle [expr {($a + $b) / 2.0}]
        set beyond 0
        foreach x $taps {
            if {($middle < $feed && $x < $middle) || ($middle > $feed && $x > $middle)} {
                incr beyond
            }
        }
        if {$beyond == 0} continue
        set g 0.0
        foreach span $spans {
            lassign $span x0 x1 each
            if {$x0 <= $middle && $middle <= $x1} {
                set g [expr {$g + $each}]
            }
        }
        if {$g == 0} {
            error "the bus has no metal from $a to $b um, where it carries current"
        }
        set share [expr {double($beyond) / $n}]
        set r [expr {$r + ($b - $a) / $g * $share * $share}]
    }
    return $r
}

proc gatepath::part {wire part} {
    set rest [lassign $part name kind]
    switch -- $kind {
        line {
            lassign $rest length layers
            return [line $wire $length $layers]
        }
        spread {
            lassign $rest length layers
            return [expr {[line $wire $length $layers] / 3.0}]
        }
        taps {
            lassign $rest n each
            return [expr {[cuts $wire $each] / [count $n "the tap count of $name"]}]
        }
        cuts {
            return [cuts $wire [lindex $rest 0]]
        }
        bus {
            return [bus $wire {*}$rest]
        }
        default {
            error "part '$name' is of unknown kind '$kind'"
        }
    }
}

# One side: a dict of each part's effective ohms (a unit's parts over the unit count) and the total
proc gatepath::side {wire path side} {
    if {![dict exists $path $side]} {
        error "the gate path has no side $side"
    }
    set units [count [dict get $path units] "the unit count"]
    set figures [dict create]
    set total 0.0
    foreach {level scale} [list core 1.0 unit [expr {1.0 / $units}]] {
        if {![dict exists $path $side $level]} {
            error "side $side of the gate path has no $level parts"
        }
        foreach part [dict get $path $side $level] {
            set name $level.[lindex $part 0]
            if {[dict exists $figures $name]} {
                error "side $side has two parts named $name"
            }
            set r [expr {[part $wire $part] * $scale}]
            dict set figures $name $r
            set total [expr {$total + $r}]
        }
    }
    dict set figures total $total
    return $figures
}
