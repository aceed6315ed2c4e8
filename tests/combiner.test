package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
namespace eval step {}
foreach library {dictfile tables design waveform swing power load devices decap bypass straps geometry netlist
        complex combiner string_solve offstate damping bias predict core_netlist benchfiles} {
    source sizing/lib/$library.tcl
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set ngspice_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Run folders stay under build/tests/combiner for a look after a failure
file delete -force [file join build tests combiner]
proc folder {name} {
    set path [file join build tests combiner $name]
    file mkdir $path
    return [file normalize $path]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Supply and corner parameters of tt, from the specification's own lines
proc tt_params {} {
    set text [read_text signoff/pa_core.limits.toml]
    if {![regexp {name = "tt"(.*?)params = \{([^\}]*)\}} $text -> block body]
            || ![regexp -line {^vdd = ([0-9.]+)$} $block -> vdd]} {
        error "signoff/pa_core.limits.toml: no supply or params for corner tt"
    }
    set lines [list ".param vdd = $vdd"]
    foreach item [split $body ,] {
        lassign [split $item =] name value
        lappend lines ".param [string trim $name] = [string trim $value]"
    }
    return [join $lines \n]
}

# The tool's outputs for the committed design, made once. The benches below take the wired
# netlists, which carry the drawn wiring that the tool sizes with as capacitors.
set sized [folder sized]
if {[catch {exec [info nameofexecutable] sizing/size.tcl -out $sized} message]} {
    error "size: $message"
}
set params [dictfile::read [file join $sized sizing pa_core.params.tcl]]
set design [design::read design/pa_core.tcl]

# Runs one deck at tt in its own folder; returns the name = value lines as a dict
proc simulate {name body} {
    global ngspice_dir
    set folder [folder $name]
    file copy -force [file join $ngspice_dir .spiceinit] $folder
    set header [join [list "$name" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ" \
        ".temp 27" [tt_params]] \n]
    write_text [file join $folder deck.sp] "$header\n$body\n.end\n"
    set caller [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& deck.out} message]
    cd $caller
    set output [read_text [file join $folder deck.out]]
    if {$status} {
        return [dict create error $message]
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $output] {
        dict set figures $key $value
    }
    if {[regexp -line {^(Error|ERROR).*$} $output line]} {
        dict set figures error $line
    }
    return $figures
}

proc includes {args} {
    global sized
    set lines {}
    foreach file $args {
        lappend lines ".include [file normalize [file join $sized $file]]"
    }
    return [join $lines \n]
}

# WINDING PAIR
# A resistance of w Lh / Q in each half would give the primary a Q near 2 qwind.
test combiner-1.1 {the whole differential primary has the Q of qwind} -body {
    set result [simulate primary_q [join [list [includes sizing/combiner.spice] \
        "xw p n ct 0 s comb_winding" "vct ct 0 0" "rs s 0 1e9" \
        "idrive n p dc 0 ac 1" "vfc fc 0 {fcarrier}" "vq q 0 {qwind}" \
        ".control" "op" "setplot const" "let f0 = op1.fc" "let target = op1.q" \
        "ac lin 1 \$&f0 \$&f0" "let z = v(p) - v(n)" "let quality = imag(z) / real(z)" \
        "let expected = target" "echo \"primary_q = \$&quality\"" "echo \"qwind = \$&expected\"" \
        ".endc"] \n]]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    expr {abs([dict get $result primary_q] / [dict get $result qwind] - 1.0) < 0.02}
} -result 1

# SPLIT SERIES CAPACITANCE
proc string_op {split bleeds} {
    global sized params design
    set sizes [dict create l1_nh [dict get $params l1_nh] l2_nh [dict get $params l2_nh] cs_pf [dict get $params cs_pf]]
    set text [benchfiles::combiner models/combiner.spice $sizes [dict replace $design cser_split $split] "* test copy"]
    if {!$bleeds} {
        regsub -all -line {^rbleed.*$} $text {} text
    }
    set name op_split$split$bleeds
    set folder [folder $name]
    write_text [file join $folder combiner.spice] $text
    set drains {}
    foreach unit {1 2 3 4} {
        lappend drains "vdp$unit d${unit}p 0 1.2" "vdn$unit d${unit}n 0 1.2"
    }
    simulate $name [join [list ".include [file normalize [file join $folder combiner.spice]]" \
        "xcomb d1p d1n d2p d2n d3p d3n d4p d4n ct out combiner" "vct ct 0 1.2" {*}$drains \
        ".control" "op" "let vout = v(out)" "echo \"vout = \$&vout\"" ".endc"] \n]
}

test combiner-1.2 {the string in one piece has a DC operating point} -body {
    set result [string_op 0 1]
    list [dict exists $result error] [expr {abs([dict get $result vout]) < 1e-6}]
} -result {0 1}

test combiner-1.3 {the split string with its bleeds has a DC operating point} -body {
    set result [string_op 1 1]
    list [dict exists $result error] [expr {abs([dict get $result vout]) < 1e-6}]
} -result {0 1}

test combiner-1.4 {the split string without its bleeds has none} -body {
    set result [string_op 1 0]
    expr {[dict exists $result error] || ![dict exists $result vout]}
} -result 1

# GAIN CHANGE AGAINST THE TOOL
# The core on the combiner with the series capacitance set to cs_pf; 4 on and 2 on at the carrier.
proc gain_change {cs_pf} {
    global sized params design
    set sizes [dict create l1_nh [dict get $params l1_nh] l2_nh [dict get $params l2_nh] cs_pf $cs_pf]
    set name gain_[string map {. _} $cs_pf]
    set folder [folder $name]
    write_text [file join $folder combiner.spice] \
        [benchfiles::combiner models/combiner.spice $sizes $design "* test copy"]
    set enables {}
    foreach unit {1 2 3 4} {
        lappend enables "ven$unit en$unit 0 {vdd * (units_on >= $unit)}"
    }
    simulate $name [join [list \
        [includes wired/netlist/pa_stack.spice wired/netlist/pa_unit.spice wired/netlist/pa_core.spice \
            sizing/design.param] \
        ".include [file normalize [file join $folder combiner.spice]]" ".param units_on = 4" \
        "vsup sup 0 {vdd}" "lfeed sup feed {lfeed}" "rfeed feed vdd {rfeed}" "ibias vdd ibias {ibias}" \
        "xdut inp inn ibias en1 en2 en3 en4 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core" \
        "xcomb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd out combiner" {*}$enables \
        "vsp sp 0 dc 0 ac 1" "vsn sn 0 dc 0 ac 1 180" "rsp sp ap {rdrive}" "rsn sn an {rdrive}" \
        "cbp ap inp {cblock}" "cbn an inn {cblock}" "vfc fc 0 {fcarrier}" \
        ".control" "op" "setplot const" "let f0 = op1.fc" \
        "ac lin 1 \$&f0 \$&f0" "let g4 = db(v(out))" \
        "alterparam units_on = 2" "reset" "ac lin 1 \$&f0 \$&f0" \
        "let change = abs(ac1.g4 - db(v(out)))" "echo \"gain_change_db = \$&change\"" ".endc"] \n]
}

test combiner-2.1 {at the tool's series capacitance the gain change is within 0.5 dB of its prediction} -body {
    set result [gain_change [dict get $params cs_pf]]
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    set simulated [dict get $result gain_change_db]
    list [expr {abs($simulated - [dict get $params gain_change_db]) <= 0.5}] [expr {$simulated < 1.0}]
} -result {1 1}

set midway [gain_change [format %.6g [dict get $params cs_midway_pf]]]

test combiner-2.2 {at the midway series capacitance the schematic misses the 1 dB row} -body {
    if {[dict exists $midway error]} {
        error [dict get $midway error]
    }
    expr {[dict get $midway gain_change_db] > 1.0}
} -result 1

test combiner-2.3 {at the midway series capacitance the tool's prediction is within 0.5 dB of the schematic} -body {
    if {[dict exists $midway error]} {
        error [dict get $midway error]
    }
    expr {abs([dict get $midway gain_change_db] - [dict get $params gain_change_midway_db]) <= 0.5}
} -cleanup {
    puts "combiner-2.3: schematic [dict get $midway gain_change_db] dB, tool [dict get $params gain_change_midway_db] dB"
} -result 1

# ON-STATE DRAIN ADMITTANCE
# One unit on, driven differentially with 1 V between DP and DN, as the primary drives it. The
# wired unit carries the drain and X wiring that the tool's admittance holds.
set drain_on [simulate drain_on [join [list \
    [includes wired/netlist/pa_stack.spice wired/netlist/pa_unit.spice] \
    "xu inp inn dp dn en vdd 0 pa_unit" "vdd vdd 0 {vdd}" "ven en 0 {vdd}" \
    "vinp inp 0 [dict get $params corners tt vbias_v]" "vinn inn 0 [dict get $params corners tt vbias_v]" \
    "vdp dp 0 dc {vdd} ac 0.5" "vdn dn 0 dc {vdd} ac 0.5 180" "vfc fc 0 {fcarrier}" \
    ".control" "op" "setplot const" "let f0 = op1.fc" "ac lin 1 \$&f0 \$&f0" \
    "let y = -i(vdp) / (v(dp) - v(dn))" "let g = real(y)" "let b = imag(y)" \
    "echo \"g = \$&g\"" "echo \"b = \$&b\"" ".endc"] \n]]

test combiner-3.1 {the tool's on-state drain admittance matches an .ac of the unit, real and imaginary parts within 5 %} -body {
    set width [dict get $params m2_w_um]
    set drain [dict create \
        cfix_on [expr {([dict get $design cdrain_on_ff_per_um] * $width + [dict get $params cwire_ff]) * 1e-15}] \
        cfix_off 0.0 gfix_on [expr {[dict get $design gdrain_on_us_per_um] * $width * 1e-6}] gfix_off 0.0 \
        ct [expr {[dict get $params ct_pf] * 1e-12}] cx [expr {[dict get $params cx_pf] * 1e-12}] \
        csh [expr {[dict get $params csh_pf] * 1e-12}] \
        coff [expr {([dict get $params coff_sw_pf] + [dict get $params xwire_pf]) * 1e-12}] \
        goff 0.0 ron [dict get $params ron_sw_ohm] \
        rcx [expr {[dict get [dictfile::read sizing/tech/sg13_kit.tcl] mim series_ohm] / [dict get $params cx_count]}] \
        rcsh [expr {[dict get [dictfile::read sizing/tech/sg13_kit.tcl] mim series_ohm] / [dict get $params csh_count]}] \
        rx [expr {[dict get $design x_feed_kohm] * 1000.0}]]
    set lv [tables::read_lv sizing/tech/sg13_lv_nmos.tcl]
    set off [tables::switch_off sizing/tech/sg13_lv_nmos.tcl [dict get $lv switch] tt [dict get $params x_bias_v]]
    dict set drain goff [expr {[dict get $off goff_us_per_um] * 1e-6 * [dict get $params sw_w_um]}]
    set w [expr {2.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set predicted [combiner::drain_admittance $w $drain 1 1.0]

    set result $drain_on
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    set real [expr {[dict get $result g] / [cx::re $predicted] - 1.0}]
    set imaginary [expr {[dict get $result b] / [cx::im $predicted] - 1.0}]
    list [expr {abs($real) < 0.05}] [expr {abs($imaginary) < 0.05}]
} -cleanup {
    puts "combiner-3.1: simulated [dict get $result g] [dict get $result b] S, tool [cx::re $predicted] [cx::im $predicted] S"
} -result {1 1}

# The leaves' configuration carries its own copy of the specification's corners
proc corner_blocks {path} {
    regexp -all -inline {\[\[corner\]\]\n(?:[^\n]+\n)+} [read_text $path]
}

test combiner-3.4 {signoff/pa_unit.toml has the corners of signoff/pa_core.limits.toml} -body {
    set blocks [corner_blocks signoff/pa_core.limits.toml]
    list [llength $blocks] [expr {$blocks eq [corner_blocks signoff/pa_unit.toml]}]
} -result {3 1}

# The unit bench of signoff/pa_unit.toml on the same wired unit, with its design.param lines
# taken from the test's own sizing, or left out
proc unit_bench {name {param design.param}} {
    global sized
    set lines [lrange [split [read_text benches/unit.sp] \n] 1 end]
    set text [string map [list "\$ROOT/build/sizing/design.param" [file join $sized sizing $param]] \
        [join $lines \n]]
    regsub -line {^\.end$} $text {} text
    simulate $name "[includes wired/netlist/pa_stack.spice wired/netlist/pa_unit.spice]\n$text"
}

test combiner-3.2 {the unit bench gives per drain twice the differential admittance of the deck above} -body {
    set bench [unit_bench unit_bench]
    if {[dict exists $bench error]} {
        error [dict get $bench error]
    }
    set w [expr {2.0 * acos(-1) * [dict get $design fcarrier_hz]}]
    set con [expr {2.0 * [dict get $drain_on b] / $w * 1e12}]
    set gon [expr {2.0 * [dict get $drain_on g] * 1e3}]
    list [expr {abs([dict get $bench con_pf] / $con - 1.0) < 0.01}] \
        [expr {abs([dict get $bench gon_ms] / $gon - 1.0) < 0.02}] \
        [expr {abs([dict get $bench con_ratio] * [dict get $params con_pf] / [dict get $bench con_pf] - 1.0) < 1e-4}]
} -cleanup {
    puts "combiner-3.2: bench [dict get $bench con_pf] pF [dict get $bench gon_ms] mS, deck $con pF $gon mS"
} -result {1 1 1}

test combiner-3.3 {the unit bench without the tool's Con stops with an error} -body {
    dict exists [unit_bench unit_bench_no_param no_such.param] error
} -result 1

# STATE TABLE
proc unit_op {enable} {
    simulate unit_op_$enable [join [list \
        [includes netlist/pa_stack.spice netlist/pa_unit.spice] \
        "xu inp inn dp dn en vdd 0 pa_unit" "vdd vdd 0 {vdd}" "ven en 0 {vdd * $enable}" \
        "vinp inp 0 0.5" "vinn inn 0 0.5" "vdp dp 0 {vdd}" "vdn dn 0 {vdd}" \
        ".control" "op" \
        "let enb = v(xu.enb)" "let cg = v(xu.cg)" "let xp = v(xu.xp)" "let xn = v(xu.xn)" \
        "echo \"enb = \$&enb\"" "echo \"cg = \$&cg\"" "echo \"xp = \$&xp\"" "echo \"xn = \$&xn\"" ".endc"] \n]
}

test unit-1.1 {on: the cascode gate at VDD, the switch gate at VSS and X at its bias} -body {
    global params
    set result [unit_op 1]
    set x [dict get $params x_bias_v]
    list [expr {[dict get $result cg] > 1.19}] [expr {[dict get $result enb] < 0.01}] \
        [expr {abs([dict get $result xp] - $x) < 0.02}] [expr {abs([dict get $result xn] - $x) < 0.02}]
} -result {1 1 1 1}

test unit-1.2 {off: the cascode gate at VSS, the switch gate at VDD and X at VSS} -body {
    set result [unit_op 0]
    list [expr {[dict get $result cg] < 0.01}] [expr {[dict get $result enb] > 1.19}] \
        [expr {abs([dict get $result xp]) < 0.01}] [expr {abs([dict get $result xn]) < 0.01}]
} -result {1 1 1 1}

test unit-1.3 {Cx runs from each drain to X, the switch from X to VSS under ENB, X fed from the EN divider} -body {
    set text [read_text [file join $sized netlist pa_unit.spice]]
    set cx [lsort -unique [lmap line [regexp -all -inline -line {^xcx[pn]_\d+ .*$} $text] {lrange $line 1 2}]]
    set switches [lmap line [regexp -all -inline -line {^xsw[pn] .*$} $text] {lrange $line 1 4}]
    set feeds [lmap line [regexp -all -inline -line {^xrx[pn] .*$} $text] {lrange $line 1 3}]
    set divider [lmap line [regexp -all -inline -line {^xrx[tb] .*$} $text] {lrange $line 1 2}]
    list $cx $switches $feeds $divider
} -result {{{DN XN} {DP XP}} {{XP ENB VSS VSS} {XN ENB VSS VSS}} {{XB XP VSS} {XB XN VSS}} {{EN XB} {XB VSS}}}

# DECOUPLING
# The tool's typical capacitance of the cascode-gate and damping NMOS arrays against an .ac of their
# own netlist lines at tt, with the gate at vdd and the strips and body at ground, and the unit's
# bypass plates against an .ac of its lines. 100 MHz keeps the channel out of it.
test decap-1.1 {cascode-gate, damping and bypass capacitance from the tool match an .ac of their lines within 1 %} -body {
    set lines {}
    set prints {}
    foreach prefix {cg damp} {
        lappend lines "v$prefix g$prefix 0 dc {vdd} ac 1" [decap::line x$prefix g$prefix 0 $params $prefix]
        lappend prints "let $prefix = imag(-i(v$prefix)) / (2 * pi * 1e8) * 1e12" "echo \"$prefix = \$&$prefix\""
    }
    lappend lines "vbypass gbypass 0 dc {vdd} ac 1" \
        {*}[corenet::mims xcb gbypass 0 [dict get $params bypass_mim_count] [dict get $params bypass_mim_side_um]]
    lappend prints "let bypass = imag(-i(vbypass)) / (2 * pi * 1e8) * 1e12" "echo \"bypass = \$&bypass\""
    set result [simulate decap [join [concat $lines [list ".control" "ac lin 1 1e8 1e8"] $prints [list ".endc"]] \n]]
    set report {}
    foreach {prefix key} {cg cg_c_pf damp damp_c_pf bypass bypass_mim_pf} {
        set error [expr {[dict get $result $prefix] / [dict get $params $key] - 1.0}]
        lappend report $prefix [expr {abs($error) < 0.01 ? "ok" : [format %.3f $error]}]
    }
    set report
} -result {cg ok damp ok bypass ok}

cleanupTests
