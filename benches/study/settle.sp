PA core at the saturating drive, 4 units on: the mean supply current of every period
* Study deck of make settle, not a bench of the configuration: the psat bench's circuit run for 32
* periods, printing each period's mean supply current and output rms from the fifth on.
* The combiner, the supply feed and the driver are bench elements. Units go off from the top
* (EN4 first), so with 2 on, units 3 and 4 are the off ones. Every run has a fixed step of a
* 64th of the carrier period and stops after 24 periods; the last two are kept and measured.
* The supply current rings at about an eighth of the carrier for the first 20 periods (doc/core_layout.md,
* Settling), so isup_change_pct compares the mean supply current of the last two periods.
* Output power is the carrier's Fourier term of v(out) over those two periods.
* The switch current of an on unit is not measured, since an extracted netlist cannot name the
* device. Its lowest X node stands for it: the switch conducts once X falls about a threshold below VSS.
.include $ROOT/build/sizing/combiner.spice
.include $ROOT/build/sizing/design.param
.include $ROOT/build/sizing/probes.spice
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
vsp sp 0 dc 0 sin(0 {vdrive} {fcarrier})
vsn sn 0 dc 0 sin(0 {-vdrive} {fcarrier})
rsp sp ap {rdrive}
rsn sn an {rdrive}
cbp ap inp {cblock}
cbn an inn {cblock}

* PARAMETERS THE CONTROL BLOCK READS
vfc fc 0 {fcarrier}
vrl rl 0 {rload}

.control
set noinit
set num_threads = 1
op
setplot const
let f0 = op1.fc
let period = 1 / f0
let tstep = period / 64
let tstop = 32 * period
alterparam units_on = 4
reset
tran $&tstep $&tstop
let k = 4
while k < 32
let t0 = k * period
let t1 = (k + 1) * period
meas tran ip avg i(vsup) from=$&t0 to=$&t1
meas tran vr rms v(out) from=$&t0 to=$&t1
let ma = -1000 * ip
echo "period $&k isup_ma $&ma vrms $&vr"
let k = k + 1
end
.endc
.end
