namespace eval leaf {}

# One period of the stacked pair without its contacted strips: G1 J G2 | D | G2 J G1.
# The source strip centre is x = 0 and the drain strip centre is x = half.
proc leaf::stack_core {name geo} {
    dict with geo {}
    load $name

    # LEFT HALF
    set g1 [expr {$c / 2}]
    set j0 [expr {$g1 + $l}]
    set j1 [expr {$j0 + $junction}]
    set g2 $j1
    leaf::gate $g1 $l $w1
    leaf::junction $j0 $j1 $w1 $w2 $step
    leaf::gate $g2 $l $w2

    # RIGHT HALF, mirrored about the drain strip
    set g2 [expr {$half + $c / 2}]
    set j0 [expr {$g2 + $l}]
    set j1 [expr {$j0 + $junction}]
    set g1 $j1
    leaf::gate $g2 $l $w2
    leaf::junction $j0 $j1 $w2 $w1 $step
    leaf::gate $g1 $l $w1

    stack::write_cell $name
    return {}
}

proc leaf::gate {x l w} {
    stack::rect nfet $x 0 [expr {$x + $l}] $w
    stack::rect poly $x -180 [expr {$x + $l}] 0
    stack::rect poly $x $w [expr {$x + $l}] [expr {$w + 180}]
}

# Uncontacted junction from a gate of width left_w to a gate of width right_w.
# The wider part keeps 230 nm past its own gate (Magic's Act.c) and ends
# step nm before the narrower gate, which keeps that gate's end cap off it.
proc leaf::junction {x0 x1 left_w right_w step} {
    set low [expr {min($left_w, $right_w)}]
    stack::rect ndiff $x0 0 $x1 $low
    if {$left_w > $right_w} {
        stack::rect ndiff $x0 $low [expr {$x1 - $step}] $left_w
    } elseif {$right_w > $left_w} {
        stack::rect ndiff [expr {$x0 + $step}] $low $x1 $right_w
    }
}
