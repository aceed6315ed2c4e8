namespace eval corenet {
    # contacted strips of one contact column: between two gates, and at a row's end
    variable strip_um 0.38
    variable end_um 0.34
}

proc corenet::um {value} {
    return "[format %.6g $value]u"
}

# Drawn diffusion of a contacted row of fingers, strips alternating source and drain from a
# source at one end. Each strip counts its whole rectangle, c w of area and 2 (c + w) of perimeter,
# gate edges included, which is how Magic splits a strip between the devices that share it.
proc corenet::junctions {fingers width} {
    variable strip_um
    variable end_um
    set area {0.0 0.0}
    set perimeter {0.0 0.0}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set kind [expr {$strip % 2}]
        if {$strip == 0 || $strip == $fingers} {
            set a [expr {$end_um * $width}]
            set p [expr {2.0 * ($end_um + $width)}]
        } else {
            set a [expr {$strip_um * $width}]
            set p [expr {2.0 * ($strip_um + $width)}]
        }
        lset area $kind [expr {[lindex $area $kind] + $a}]
        lset perimeter $kind [expr {[lindex $perimeter $kind] + $p}]
    }
    lassign $area source_area drain_area
    lassign $perimeter source_perimeter drain_perimeter
    return [format "ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" $drain_area $source_area $drain_perimeter $source_perimeter]
}

# A device drawn as rows of fingers; each row starts and ends with a source strip
proc corenet::mos {name drain gate source body device width length fingers {rows 1}} {
    set finger [expr {double($width) / $fingers}]
    set row [junctions [expr {$fingers / $rows}] $finger]
    set junctions [lmap term $row {
        regexp {^(\w+)=([0-9.e+-]+)(\w)$} $term -> key value unit
        format "%s=%.6g%s" $key [expr {$rows * $value}] $unit
    }]
    return "$name $drain $gate $source $body $device w=[um $width] l=[um $length] ng=$fingers [join $junctions]"
}

proc corenet::mims {prefix top bottom count side} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "${prefix}_$index $top $bottom cap_cmim w=[um $side] l=[um $side]"
    }
    return $lines
}

proc corenet::rppd {name a b width length} {
    return "$name $a $b VSS rppd w=[um $width] l=[um $length]"
}

# wired adds the drawn wiring as capacitors to VSS, cwire_ff at each drain and xwire_pf at each
# X, for studies of the schematic at the design point; the signed-off netlist has none.
proc corenet::pa_unit {sizes design header {wired 0}} {
    set lv sg13_lv_nmos
    set lp sg13_lv_pmos
    set length [dict get $sizes l_um]
    set lines [list $header ".subckt pa_unit INP INN DP DN EN VDD VSS"]
    lappend lines "xstack [netlist::stack_ports $sizes] pa_stack"
    if {[dict exists $sizes bypass_mim_count]} {
        lappend lines "* BYPASS"
        lappend lines {*}[mims xcb VDD VSS [dict get $sizes bypass_mim_count] [dict get $sizes bypass_mim_side_um]]
    }

    lappend lines "* DRIVER"
    set wn [dict get $design inv_wn_um]
    set wp [dict get $design inv_wp_um]
    lappend lines [mos xinv1n ENB EN VSS VSS $lv $wn $length 1]
    lappend lines [mos xinv1p ENB EN VDD VDD $lp $wp $length 1]
    lappend lines [mos xinv2n CG ENB VSS VSS $lv $wn $length 1]
    lappend lines [mos xinv2p CG ENB VDD VDD $lp $wp $length 1]
    lappend lines [decap::line xccg CG VSS $sizes cg]

    lappend lines "* TANK"
    foreach {side drain} {p DP n DN} {
        lappend lines {*}[mims xct$side $drain VSS [dict get $sizes ct_count] [dict get $sizes ct_side_um]]
    }

    lappend lines "* OFF BRANCH"
    set switch [dict get $design switch_device]
    foreach {side drain x} {p DP XP n DN XN} {
        if {[dict exists $sizes cx_nf]} {
            lappend lines [mos xcx$side $x $drain $x VSS sg13_lv_nmos [dict get $sizes cx_w_um] [dict get $sizes cx_l_um] \
                [dict get $sizes cx_nf] [dict get $sizes cx_rows]]
        } else {
            lappend lines {*}[mims xcx$side $drain $x [dict get $sizes cx_count] [dict get $sizes cx_side_um]]
        }
        lappend lines {*}[mims xcsh$side $x VSS [dict get $sizes csh_count] [dict get $sizes csh_side_um]]
        lappend lines [mos xsw$side $x ENB VSS VSS $switch [dict get $sizes sw_w_um] [dict get $sizes sw_l_um] \
            [dict get $sizes sw_nf] [geometry::switch_rows [dict get $sizes sw_nf]]]
    }

    lappend lines "* X BIAS"
    set narrow [dict get $sizes feed_w_um]
    lappend lines [rppd xrxt EN XB $narrow [dict get $sizes xdiv_top_l_um]]
    lappend lines [rppd xrxb XB VSS $narrow [dict get $sizes xdiv_bottom_l_um]]
    lappend lines [rppd xrxp XB XP $narrow [dict get $sizes xfeed_l_um]]
    lappend lines [rppd xrxn XB XN $narrow [dict get $sizes xfeed_l_um]]
    if {$wired} {
        lappend lines "* DRAWN WIRING, FOR STUDIES"
        foreach {side drain x} {p DP XP n DN XN} {
            lappend lines [format "cwire%s %s VSS %.6gf" $side $drain [dict get $sizes cwire_ff]]
            lappend lines [format "cxwire%s %s VSS %.6gp" $side $x [dict get $sizes xwire_pf]]
        }
    }
    lappend lines ".ends pa_unit"
    return "[join $lines \n]\n"
}

proc corenet::pa_core {sizes design header} {
    set ports "INP INN IBIAS EN1 EN2 EN3 EN4 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VDD VSS"
    set lines [list $header ".subckt pa_core $ports"]
    for {set unit 1} {$unit <= [dict get $design units]} {incr unit} {
        lappend lines "xu$unit INP INN DP$unit DN$unit EN$unit VDD VSS pa_unit"
    }

    lappend lines "* BIAS REPLICA"
    lappend lines [mos xrep IBIAS IBIAS VSS VSS sg13_lv_nmos [dict get $sizes rep_w_um] [dict get $sizes l_um] \
        [dict get $sizes rep_nf]]
    lappend lines [rppd xrfp IBIAS INP [dict get $sizes feed_w_um] [dict get $sizes feed_l_um]]
    lappend lines [rppd xrfn IBIAS INN [dict get $sizes feed_w_um] [dict get $sizes feed_l_um]]

    lappend lines "* DAMPING"
    lappend lines [decap::line xcd VDD DMP $sizes damp]
    for {set bar 1} {$bar <= [dict get $sizes damp_bars]} {incr bar} {
        lappend lines [rppd xrd_$bar DMP VSS [dict get $sizes damp_w_um] [dict get $sizes damp_l_um]]
    }
    lappend lines ".ends pa_core"
    return "[join $lines \n]\n"
}

# Every MIM of the core, as node pairs seen from a bench that places the core as xdut: Ct, a MIM
# Cx, the shunt at X and the bypass
proc corenet::mim_pairs {sizes design} {
    set pairs {}
    for {set unit 1} {$unit <= [dict get $design units]} {incr unit} {
        set u xdut.xu$unit
        lappend pairs [list dp$unit 0] [list dn$unit 0]
        if {![dict exists $sizes cx_nf]} {
            lappend pairs [list dp$unit $u.xp] [list dn$unit $u.xn]
        }
        if {[dict get $sizes csh_count] > 0} {
            lappend pairs [list $u.xp 0] [list $u.xn 0]
        }
    }
    if {[dict exists $sizes bypass_mim_count]} {
        lappend pairs [list vdd 0]
    }
    return $pairs
}
