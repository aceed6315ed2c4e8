PA core quiescent current, no drive, 4 units on
* The whole DC current from vdd: centre taps, gate drivers and bias.
.include $ROOT/build/sizing/combiner.spice
.include $ROOT/build/sizing/design.param

* SUPPLY
vsup sup 0 {vdd}
lfeed sup feed {lfeed}
rfeed feed vdd {rfeed}
ibias vdd ibias {ibias}

* CORE AND COMBINER
xdut inp inn ibias vdd vdd vdd vdd dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core
xcomb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd out combiner

* DRIVER, AT REST
rsp 0 ap {rdrive}
rsn 0 an {rdrive}
cbp ap inp {cblock}
cbn an inn {cblock}

.control
set num_threads = 1
op
let iq = -i(vsup) * 1000
echo "iq_ma = $&iq"
.endc
.end
