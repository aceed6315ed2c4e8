namespace eval handcheck {
    variable includes {wired/netlist/pa_stack.spice wired/netlist/pa_unit.spice wired/netlist/pa_core.spice
        sizing/combiner.spice sizing/design.param}
}

# The checker writes corner.inc beside each deck when it runs it, so every corner parameter
# reaches a deck as a .param, and the control block reads the ones it needs through dummy sources.
proc handcheck::head {title root header} {
    variable includes
    set lines [list $title $header ".include corner.inc"]
    foreach path $includes {
        lappend lines ".include [file join $root $path]"
    }
    return $lines
}

proc handcheck::supply {} {
    return {
        "* SUPPLY"
        "vsup sup 0 {vdd}"
        "lfeed sup feed {lfeed}"
        "rfeed feed vdd {rfeed}"
        "ibias vdd ibias {ibias}"
    }
}

proc handcheck::core {enables} {
    lassign $enables en1 en2 en3 en4
    set lines [list "* CORE AND COMBINER" \
        "xdut inp inn ibias $en1 $en2 $en3 $en4 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core" \
        "xcomb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd out combiner"]
    if {$enables eq {en1 en2 en3 en4}} {
        for {set unit 1} {$unit <= 4} {incr unit} {
            lappend lines "ven$unit en$unit 0 {vdd * (units_on >= $unit)}"
        }
    }
    return $lines
}

proc handcheck::driver {positive negative} {
    return [list "* DRIVER" \
        "vsp sp 0 dc 0 $positive" \
        "vsn sn 0 dc 0 $negative" \
        "rsp sp ap {rdrive}" \
        "rsn sn an {rdrive}" \
        "cbp ap inp {cblock}" \
        "cbn an inn {cblock}"]
}

proc handcheck::deck {lines} {
    return "[join [concat {*}$lines] \n]\n"
}

# Fourier term of a probe at a harmonic of the carrier over the last two periods, into a vector
proc handcheck::fourier {vector probe harmonic} {
    set phase [expr {$harmonic == 1 ? "phase" : "$harmonic * phase"}]
    return [list \
        "let cosine = integ($probe * cos($phase))" \
        "let sine = integ($probe * sin($phase))" \
        "let $vector = sqrt(cosine\[last\] * cosine\[last\] + sine\[last\] * sine\[last\]) / period"]
}

# QUIESCENT
proc handcheck::op {root header} {
    set control {
        ".control"
        "set num_threads = 1"
        "op"
        "let iq = -i(vsup) * 1000"
        {echo "iq_ma = $&iq"}
        ".endc"
        ".end"
    }
    return [deck [list \
        [head "PA core hand check, quiescent current with 4 units on" $root $header] \
        {""} [supply] {""} [core {vdd vdd vdd vdd}] {""} \
        {"* DRIVER, AT REST" "rsp 0 ap {rdrive}" "rsn 0 an {rdrive}" "cbp ap inp {cblock}" "cbn an inn {cblock}"} \
        {""} $control]]
}

# SATURATED, 4 ON
proc handcheck::tran {root header} {
    set control [list \
        {*}[start] \
        "let r0 = op1.rl" \
        "let vs = op1.sup" \
        "let tmid = tstop - period" \
        "" \
        {tran $&tstep $&tstop $&tstart} \
        "let phase = 2 * pi * f0 * (time - tstart)" \
        "let last = length(time) - 1" \
        {*}[fourier vout1 v(out) 1] \
        "let pout = vout1 * vout1 / (2 * r0)" \
        "let pout_dbm = 10 * log10(pout * 1000)" \
        {meas tran isup avg i(vsup) from=$&tstart to=$&tstop} \
        "let de = 100 * pout / (-isup * vs)" \
        {*}[fourier vdd2 v(vdd) 2] \
        "let ripple = 1000 * vdd2" \
        {meas tran vrms_early rms v(out) from=$&tstart to=$&tmid} \
        {meas tran vrms_late rms v(out) from=$&tmid to=$&tstop} \
        "let settle = abs(20 * log10(vrms_late / vrms_early))" \
        {*}[fourier vdrain1 (v(dp1)-v(dn1)) 1] \
        "let vdrain = vdrain1 / 2" \
        {meas tran vdrain_low min v(dp1) from=$&tstart to=$&tstop} \
        {meas tran vdrain_high max v(dp1) from=$&tstart to=$&tstop} \
        {echo "vdrain_fund_v = $&vdrain"} \
        {echo "vdrain_min_v = $&vdrain_low"} \
        {echo "vdrain_max_v = $&vdrain_high"} \
        {echo "pout_4on_dbm = $&pout_dbm"} \
        {echo "de_4on_pct = $&de"} \
        {echo "ripple_ct_mv = $&ripple"} \
        {echo "settle_db = $&settle"} \
        ".endc" \
        ".end"]
    return [saturated [head "PA core hand check, 4 units on at the saturating drive" $root $header] 4 $control]
}

# The saturated runs' control block opens alike: a step of a 64th of the period for 24 periods,
# the last two kept
proc handcheck::start {} {
    return {
        ".control"
        "set num_threads = 1"
        "op"
        "setplot const"
        "let f0 = op1.fc"
        "let period = 1 / f0"
        "let tstep = period / 64"
        "let tstop = 24 * period"
        "let tstart = tstop - 2 * period"
    }
}

proc handcheck::saturated {head units control} {
    return [deck [list $head \
        {"* Fixed step of a 64th of the carrier period for 24 periods, the last two measured."} \
        [list ".param units_on = $units"] \
        {""} [supply] {""} [core {en1 en2 en3 en4}] {""} \
        [driver "sin(0 {vdrive} {fcarrier})" "sin(0 {-vdrive} {fcarrier})"] {""} \
        {"* PARAMETERS THE CONTROL BLOCK READS" "vfc fc 0 {fcarrier}" "vrl rl 0 {rload}"} \
        {""} $control]]
}

# SMALL SIGNAL, 4 AND 2 ON
# Each side's source has rdrive in series, so 1 V a side is available as 1 / (4 rdrive) W. The
# same sources carry a sine of vdrive / 30 for the small-drive transient. Every gain is kept as a
# shell variable, because ngspice numbers its plots across analysis types and a name such as
# tran1 can't be relied on after an .ac.
proc handcheck::ac {root header} {
    set control [list \
        ".control" \
        "set num_threads = 1" \
        "op" \
        "setplot const" \
        "let f0 = op1.fc" \
        "let r0 = op1.rl" \
        "let available = 1 / (4 * op1.rd)" \
        "let small = op1.am" \
        "let period = 1 / f0" \
        "let tstep = period / 64" \
        "let tstop = 24 * period" \
        "let tstart = tstop - 2 * period"]
    foreach count {4 2} {
        lappend control "" "* $count ON, AC" \
            "alterparam units_on = $count" \
            "reset" \
            {ac lin 1 $&f0 $&f0} \
            "let gain = 10 * log10(mag(v(out)) * mag(v(out)) / (2 * r0) / available)" \
            "set ac_$count = \$&gain"
    }
    foreach count {4 2} {
        lappend control "" "* $count ON, SMALL DRIVE" \
            "alterparam units_on = $count" \
            "reset" \
            {tran $&tstep $&tstop $&tstart} \
            "let phase = 2 * pi * f0 * (time - tstart)" \
            "let last = length(time) - 1" \
            {*}[fourier vout1 v(out) 1] \
            "let gain = 10 * log10(vout1 * vout1 / (2 * r0) / (small * small * available))" \
            "set tran_$count = \$&gain"
    }
    lappend control "" \
        {let change_ac = abs($ac_4 - $ac_2)} \
        {let change_tran = abs($tran_4 - $tran_2)} \
        {echo "gain_4on_ac_db = $ac_4"} \
        {echo "gain_2on_ac_db = $ac_2"} \
        {echo "gain_change_db = $&change_ac"} \
        {echo "gain_4on_tran_db = $tran_4"} \
        {echo "gain_2on_tran_db = $tran_2"} \
        {echo "gain_change_tran_db = $&change_tran"} \
        ".endc" \
        ".end"
    return [deck [list \
        [head "PA core hand check, small-signal gain with 4 and 2 units on" $root $header] \
        {".param units_on = 4" ".param vsmall = {vdrive / 30}"} \
        {""} [supply] {""} [core {en1 en2 en3 en4}] {""} \
        [driver "ac 1 sin(0 {vsmall} {fcarrier})" "ac 1 180 sin(0 {-vsmall} {fcarrier})"] {""} \
        {"* PARAMETERS THE CONTROL BLOCK READS" "vfc fc 0 {fcarrier}" "vrl rl 0 {rload}" "vrd rd 0 {rdrive}"
            "vam am 0 {vsmall}"} \
        {""} $control]]
}

# OFF UNIT AT ITS SECONDARY
# The gates sit at the tool's tt bias, AC-grounded as the driver holds them in the core. With 1 A
# into the secondary the voltage across it is Zth, the sign convention of combiner::thevenin.
proc handcheck::zth {root header sizes} {
    set bias [format %.6g [dict get $sizes vbias_v]]
    set control {
        ".control"
        "set num_threads = 1"
        "op"
        "setplot const"
        "let f0 = op1.fc"
        {ac lin 1 $&f0 $&f0}
        "let zre = real(v(sec))"
        "let zim = imag(v(sec))"
        {echo "zth_off_re_ohm = $&zre"}
        {echo "zth_off_im_ohm = $&zim"}
        ".endc"
        ".end"
    }
    return [deck [list \
        [head "PA unit hand check, Thevenin impedance of an off unit at its secondary" $root $header] \
        {""} {"* SUPPLY" "vsup vdd 0 {vdd}"} {""} \
        [list "* OFF UNIT" "xunit inp inn dp dn en vdd 0 pa_unit" "ven en 0 dc 0" \
            "vgp inp 0 dc $bias" "vgn inn 0 dc $bias" "xwinding dp dn vdd 0 sec comb_winding"] {""} \
        {"* TEST CURRENT" "itest 0 sec dc 0 ac 1"} {""} \
        {"* PARAMETERS THE CONTROL BLOCK READS" "vfc fc 0 {fcarrier}"} \
        {""} $control]]
}

# STRESS, 3 ON
# The stress bench's probes on the wired schematic: the largest drain-source and drain-gate
# voltage of m1 and m2 in every unit, and of every switch, over the last two periods
proc handcheck::stress {root header} {
    set control [list \
        {*}[start] \
        "" \
        {tran $&tstep $&tstop $&tstart} \
        "let all_vds = 0" \
        "let all_vgd = 0" \
        "let all_switch = 0"]
    for {set unit 1} {$unit <= 4} {incr unit} {
        lappend control \
            "meas tran vds max v(vds_u$unit) from=\$&tstart to=\$&tstop" \
            "meas tran vgd max v(vgd_u$unit) from=\$&tstart to=\$&tstop" \
            "meas tran vsw max v(vsw_u$unit) from=\$&tstart to=\$&tstop" \
            "let all_vds = max(all_vds, vds)" \
            "let all_vgd = max(all_vgd, vgd)" \
            "let all_switch = max(all_switch, vsw)"
    }
    lappend control \
        {echo "vds_peak_all_3on_v = $&all_vds"} \
        {echo "vgd_peak_all_3on_v = $&all_vgd"} \
        {echo "vsw_peak_3on_v = $&all_switch"} \
        ".endc" \
        ".end"
    set head [head "PA core hand check, device stress with 3 units on at the saturating drive" $root $header]
    lappend head ".include [file join $root sizing probes.spice]"
    return [saturated $head 3 $control]
}
