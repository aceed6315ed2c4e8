PA core small-signal transducer gain at the carrier, 4 and 2 units on
* Each side's source has rdrive in series, so the differential source is 2 V behind 2 rdrive and
* its available power is 1 / (4 rdrive) W. The gain change is printed as a magnitude.
.include $ROOT/build/sizing/combiner.spice
.include $ROOT/build/sizing/design.param
.param units_on = 4

* SUPPLY
vsup sup 0 {vdd}
lfeed sup feed {lfeed}
rfeed feed vdd {rfeed}
ibias vdd ibias {ibias}

* CORE AND COMBINER
xdut inp inn ibias en1 en2 en3 en4 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core
xcomb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd out combiner
ven1 en1 0 {vdd * (units_on >= 1)}
ven2 en2 0 {vdd * (units_on >= 2)}
ven3 en3 0 {vdd * (units_on >= 3)}
ven4 en4 0 {vdd * (units_on >= 4)}

* DRIVER
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp ap {rdrive}
rsn sn an {rdrive}
cbp ap inp {cblock}
cbn an inn {cblock}

* PARAMETERS THE CONTROL BLOCK READS
vfc fc 0 {fcarrier}
vrl rl 0 {rload}
vrd rd 0 {rdrive}

.control
set num_threads = 1
op
setplot const
let f0 = op1.fc
let r0 = op1.rl
let available = 1 / (4 * op1.rd)

* 4 ON
alterparam units_on = 4
reset
ac lin 1 $&f0 $&f0
let g4 = 10 * log10(mag(v(out)) * mag(v(out)) / (2 * r0) / available)
echo "gain_4on_db = $&g4"

* 2 ON
alterparam units_on = 2
reset
ac lin 1 $&f0 $&f0
let g2 = 10 * log10(mag(v(out)) * mag(v(out)) / (2 * r0) / available)
let change = abs(ac1.g4 - g2)
echo "gain_2on_db = $&g2"
echo "gain_change_db = $&change"
.endc
.end
