namespace eval leaf {}

# Unsalicided p+ poly bar with a contacted poly head at each end, the body
# running up from the A head to the B head. The length is rounded to the
# nearest 5 nm; the netlist writer takes the drawn length from the same rule.
proc leaf::rppd {name width length} {
    if {$width < 500 || $width % 5} {
        error "rppd: a body $width nm wide is under 500 nm (Rppd.a) or off the 5 nm grid"
    }
    set length [expr {5 * round($length / 5.0)}]
    if {$length < 500} {
        error "rppd: a body $length nm long is under 500 nm (Rppd.e)"
    }
    load $name

    # Contacts sit 200 nm off the body (Rppd.c), the poly 70 nm past them.
    set head 430
    set low $head
    set high [expr {$head + $length}]
    set top [expr {$high + $head}]
    stack::rect poly 0 0 $width $low
    stack::rect pres 0 $low $width $high
    stack::rect poly 0 $high $width $top

    set terminals [dict create]
    foreach terminal {A B} y0 [list 70 [expr {$high + 200}]] {
        set y1 [expr {$y0 + 160}]
        lassign [stack::fill pc 70 $y0 [expr {$width - 70}] $y1] count
        if {$count == 0} {
            error "rppd: no contact fits a head $width nm wide"
        }
        set box [list 0 [expr {$y0 - 50}] $width [expr {$y1 + 50}]]
        stack::rect m1 {*}$box
        dict set terminals $terminal [list m1 {*}$box]
    }

    stack::write_cell $name
    dict set terminals size [list $width $top]
    return $terminals
}

