namespace eval benchfiles {}

# COMBINER
# The template's string holds four secondaries and Cser, in one piece or as 4 Cser beside each
# secondary. Split, the three sections between capacitors have no DC path, so each gets a bleed.
proc benchfiles::string_lines {sizes design} {
    set cs [expr {[dict get $sizes cs_pf] * 1e-12}]
    set lines {}
    set pairs {}
    if {[dict get $design cser_split]} {
        set previous 0
        for {set unit 1} {$unit <= 4} {incr unit} {
            set next [expr {$unit < 4 ? "S$unit" : "OUT"}]
            lappend lines "xw$unit D${unit}P D${unit}N CT $previous A$unit comb_winding"
            lappend lines [format "cser%d A%d %s %.6g" $unit $unit $next [expr {4.0 * $cs}]]
            lappend pairs [list xcomb.a$unit [expr {$unit < 4 ? "xcomb.s$unit" : "out"}]]
            if {$unit < 4} {
                lappend lines [format "rbleed%d S%d 0 %.6g" $unit $unit [expr {[dict get $design bleed_kohm] * 1000.0}]]
            }
            set previous S$unit
        }
    } else {
        set previous 0
        for {set unit 1} {$unit <= 4} {incr unit} {
            lappend lines "xw$unit D${unit}P D${unit}N CT $previous S$unit comb_winding"
            set previous S$unit
        }
        lappend lines [format "cser S4 OUT %.6g" $cs]
        lappend pairs [list xcomb.s4 out]
    }
    return [list $lines $pairs]
}

proc benchfiles::combiner {template sizes design header} {
    if {![file readable $template]} {
        error "$template: combiner template is missing"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    foreach field {@L1@ @L2@ @KHALF@ @STRING@} {
        if {[string first $field $text] < 0} {
            error "$template: the template has no $field field"
        }
    }
    lassign [string_lines $sizes $design] lines
    set text [string map [list \
        @L1@ [format %.6gn [dict get $sizes l1_nh]] \
        @L2@ [format %.6gn [dict get $sizes l2_nh]] \
        @KHALF@ [dict get $design khalf] \
        @STRING@ [join $lines \n]] $text]
    return "$header\n$text"
}

proc benchfiles::design_param {sizes design header} {
    return [join [list $header \
        ".param lfeed = [format %.6g [expr {[dict get $design lfeed_nh] * 1e-9}]]" \
        ".param rfeed = [dict get $design rfeed_ohm]" \
        ".param ibias = [format %.6g [expr {[dict get $sizes ibias_ua] * 1e-6}]]" \
        ".param cblock = [format %.6g [expr {[dict get $design cblock_pf] * 1e-12}]]" \
        ".param con_design = [format %.6g [expr {[dict get $sizes con_pf] * 1e-12}]]" \
        ".param rep_w = [format %.6g [expr {[dict get $sizes rep_w_um] * 1e-6}]]" \
        ".param rep_l = [format %.6g [expr {[dict get $sizes l_um] * 1e-6}]]" \
        ".param rep_nf = [dict get $sizes rep_nf]" \
        ""] \n]
}

# Probes a bench reads as single nodes. vmim is the largest instantaneous voltage across every MIM
# of the core and every series capacitor of the combiner, DC included. vds_uN and vgd_uN are the
# largest drain-source and drain-gate voltages of m1 and m2 in unit N (first and last finger of
# each side), vsw_uN the larger of the switch's drain-source and drain-gate voltages, and xlow_uN
# the lower of the unit's two X nodes. A chain of behavioural sources each takes the larger (or
# the smaller) of the one before and its own term.
# After extraction the stack's junctions are reached only where the top cell labels them, because
# the match cannot tell one finger's junction from another's and leaves them unnamed.
proc benchfiles::chain {name terms {pick max}} {
    set lines {}
    set previous {}
    set index 0
    foreach term $terms {
        incr index
        if {$previous eq {}} {
            lappend lines "b${name}_$index ${name}_$index 0 v=$term"
        } else {
            lappend lines "b${name}_$index ${name}_$index 0 v=${pick}(v($previous),$term)"
        }
        set previous ${name}_$index
    }
    lappend lines "b$name $name 0 v=v($previous)"
    return $lines
}

proc benchfiles::probes {sizes design header} {
    set pairs [corenet::mim_pairs $sizes $design]
    lappend pairs {*}[lindex [string_lines $sizes $design] 1]
    set terms {}
    foreach pair $pairs {
        lassign $pair a b
        lappend terms [expr {$b eq "0" ? "abs(v($a))" : "abs(v($a)-v($b))"}]
    }
    set lines [list $header {*}[chain vmim $terms]]

    set last [dict get $sizes nf]
    set units [dict get $design units]
    for {set unit 1} {$unit <= $units} {incr unit} {
        set u xdut.xu$unit
        set vds {}
        set vgd {}
        set switch {}
        set low {}
        foreach {side drain gate x} [list p dp$unit inp xp n dn$unit inn xn] {
            foreach finger [lsort -unique [list 1 $last]] {
                set junction v($u.xstack.j${side}_$finger)
                lappend vds "v($drain)-$junction" $junction
                lappend vgd "v($drain)-v($u.cg)" "$junction-v($gate)"
            }
            lappend switch "v($u.$x)" "v($u.$x)-v($u.enb)"
            if {[dict exists $sizes cx_nf]} {
                lappend vgd "v($drain)-v($u.$x)"
            }
            lappend low "v($u.$x)"
        }
        lappend lines {*}[chain vds_u$unit $vds] {*}[chain vgd_u$unit $vgd] {*}[chain vsw_u$unit $switch] \
            {*}[chain xlow_u$unit $low min]
    }
    return "[join $lines \n]\n"
}
