namespace eval leaf {}

# One-finger inverter on a shared vertical gate: the nmos over the VSS rail,
# the pmos in its nwell under the VDD rail and ntap. Both devices have 340 nm
# end strips, source on the left, so the netlist writer's junctions hold.
proc leaf::inverter {name wn wp length} {
    foreach {device width} [list nmos $wn pmos $wp] {
        if {$width < 300 || $width % 5} {
            error "inverter: $device width $width nm holds no contact or is off the 5 nm grid"
        }
    }
    if {$length % 5} {
        error "inverter: gate length $length nm is off the 5 nm grid"
    }
    load $name

    # HORIZONTAL PLAN
    # The nwell keeps 310 nm round the p+ and the tap (NW.c, NW.e).
    set well 310
    set left $well
    set gate [expr {$left + 340}]
    set right [expr {$gate + $length + 340}]
    set source [expr {$left + 150}]
    set drain [expr {$gate + $length + 190}]
    set width [expr {$right + $well}]

    # VERTICAL PLAN
    # The input pad sits between the devices, 350 nm above the nmos.
    set rail 400
    set n_low [expr {$rail + 200}]
    set n_high [expr {$n_low + $wn}]
    set pad [expr {$n_high + 350}]
    set p_low [expr {$n_high + 700}]
    set p_high [expr {$p_low + $wp}]
    set tap [expr {$p_high + 400}]
    set vdd_low [expr {$tap - 50}]
    set vdd_high [expr {$tap + 350}]
    set height [expr {$tap + 300 + $well}]

    # DEVICES
    stack::rect nwell 0 [expr {$p_low - $well}] $width $height
    stack::rect ndiff $left $n_low $right $n_high
    stack::rect pdiff $left $p_low $right $p_high
    stack::rect nfet $gate $n_low [expr {$gate + $length}] $n_high
    stack::rect pfet $gate $p_low [expr {$gate + $length}] $p_high
    stack::rect poly $gate [expr {$n_low - 180}] [expr {$gate + $length}] $n_low
    stack::rect poly $gate $n_high [expr {$gate + $length}] $p_low
    stack::rect poly $gate $p_high [expr {$gate + $length}] [expr {$p_high + 180}]
    # stack::fill knows no pdc or nsc, so each strip's contacts are painted
    # as one region and Magic cuts it when it writes the GDS.
    foreach {type low high} [list ndc $n_low $n_high pdc $p_low $p_high] {
        foreach centre [list $source $drain] {
            stack::rect $type [expr {$centre - 80}] [expr {$low + 70}] \
                [expr {$centre + 80}] [expr {$high - 70}]
        }
    }

    # INPUT PAD
    stack::rect poly [expr {$left + 20}] [expr {$pad - 150}] [expr {$gate + $length}] [expr {$pad + 150}]
    stack::fill pc [expr {$left + 90}] [expr {$pad - 80}] [expr {$left + 250}] [expr {$pad + 80}]
    set input [list $left [expr {$pad - 180}] [expr {$left + 340}] [expr {$pad + 180}]]
    stack::rect m1 {*}$input

    # TAP AND RAILS
    stack::rect nsd $left $tap $right [expr {$tap + 300}]
    stack::rect nsc [expr {$left + 70}] [expr {$tap + 70}] [expr {$right - 70}] [expr {$tap + 230}]
    stack::rect m1 0 0 $width $rail
    stack::rect m1 0 $vdd_low $width $vdd_high
    set strip_left [expr {$source - 130}]
    set strip_right [expr {$source + 130}]
    stack::rect m1 $strip_left 0 $strip_right [expr {$n_high - 20}]
    stack::rect m1 $strip_left [expr {$p_low + 20}] $strip_right $vdd_high
    set output [list [expr {$drain - 130}] [expr {$n_low + 20}] [expr {$drain + 130}] [expr {$p_high - 20}]]
    stack::rect m1 {*}$output

    stack::write_cell $name
    return [dict create \
        A [list m1 {*}$input] \
        Y [list m1 {*}$output] \
        VSS [list m1 0 0 $width $rail] \
        VDD [list m1 0 $vdd_low $width $vdd_high] \
        size [list $width $height]]
}
