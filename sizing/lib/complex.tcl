namespace eval cx {}

# Complex numbers are two-element lists {re im}.
proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cx::inv {a} {
    cx::div {1.0 0.0} $a
}

proc cx::scale {a factor} {
    lassign $a ar ai
    list [expr {$ar * $factor}] [expr {$ai * $factor}]
}

proc cx::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc cx::re {a} {
    lindex $a 0
}

proc cx::im {a} {
    lindex $a 1
}

# Series and parallel of two impedances or admittances
proc cx::series {a b} {
    cx::inv [cx::add [cx::inv $a] [cx::inv $b]]
}
