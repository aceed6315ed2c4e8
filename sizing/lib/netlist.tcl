namespace eval netlist {}

proc netlist::um {value} {
    return "[format %.6g $value]u"
}

proc netlist::diffusion {junctions device} {
    dict with junctions $device {
        return "ad=[format %.6g $ad]p as=[format %.6g $as]p pd=[um $pd] ps=[um $ps]"
    }
}

# VDD reaches the stack only for the NMOS bypass of older designs
proc netlist::stack_ports {sizes} {
    if {[dict exists $sizes bypass_tiles]} {
        return "INP INN DP DN CG VDD VSS"
    }
    return "INP INN DP DN CG VSS"
}

# One stacked finger pair a line pair; the junctions are not contacted, so each pair has its own.
# Every finger carries the area and perimeter of its drawn diffusion, because without them the
# kit's model assumes a contacted strip on both sides of it. The first and last m1 of a side have
# the outer source strips.
proc netlist::pa_stack {sizes header} {
    set lines [list $header ".subckt pa_stack [netlist::stack_ports $sizes]"]
    set nf [dict get $sizes nf]
    set l [um [dict get $sizes l_um]]
    set w1 [um [dict get $sizes m1_wf_um]]
    set w2 [um [dict get $sizes m2_wf_um]]
    set junctions [geometry::junctions $sizes]
    set m2 [diffusion $junctions m2]
    foreach {side gate drain} {p INP DP n INN DN} {
        lappend lines "* SIDE [string toupper $side]"
        for {set finger 1} {$finger <= $nf} {incr finger} {
            set junction j${side}_$finger
            set m1 [diffusion $junctions [expr {$finger == 1 || $finger == $nf ? "m1_end" : "m1"}]]
            lappend lines "xm1${side}_$finger $junction $gate VSS VSS sg13_lv_nmos w=$w1 l=$l ng=1 $m1"
            lappend lines "xm2${side}_$finger $drain CG $junction VSS sg13_lv_nmos w=$w2 l=$l ng=1 $m2"
        }
    }
    if {[dict exists $sizes bypass_tiles]} {
        lappend lines "* BYPASS"
        lappend lines [decap::line xcb VDD VSS $sizes bypass]
    }
    lappend lines ".ends pa_stack"
    return "[join $lines \n]\n"
}
