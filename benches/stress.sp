PA core at the saturating drive, 3 and 1 units on
* The device stress of the states that the psat bench leaves out, as its own run so that both
* share the cores. The combiner, the supply feed and the driver are bench elements. Units go
* off from the top (EN4 first). Every run has a fixed step of a
* 64th of the carrier period and stops after 24 periods, as the psat bench (doc/core_layout.md,
* Settling); the last two are kept and measured.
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
let r0 = op1.rl
let vs = op1.sup
let period = 1 / f0
let tstep = period / 64
let tstop = 24 * period
let tstart = tstop - 2 * period
let tmid = tstop - period

* 3 ON
alterparam units_on = 3
reset
tran $&tstep $&tstop $&tstart
let phase = 2 * pi * f0 * (time - tstart)
let last = length(time) - 1
let cosine = integ(v(out) * cos(phase))
let sine = integ(v(out) * sin(phase))
let vout1 = sqrt(cosine[last] * cosine[last] + sine[last] * sine[last]) / period
let pout = vout1 * vout1 / (2 * r0)
let pout_dbm = 10 * log10(pout * 1000)
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let de = 100 * pout / (-isup * vs)
meas tran vrms_early rms v(out) from=$&tstart to=$&tmid
meas tran vrms_late rms v(out) from=$&tmid to=$&tstop
let settle = abs(20 * log10(vrms_late / vrms_early))
meas tran mim max v(vmim) from=$&tstart to=$&tstop
meas tran vds1 max v(vds_u1) from=$&tstart to=$&tstop
meas tran vds2 max v(vds_u2) from=$&tstart to=$&tstop
meas tran vds3 max v(vds_u3) from=$&tstart to=$&tstop
meas tran vds4 max v(vds_u4) from=$&tstart to=$&tstop
meas tran vgd1 max v(vgd_u1) from=$&tstart to=$&tstop
meas tran vgd2 max v(vgd_u2) from=$&tstart to=$&tstop
meas tran vgd3 max v(vgd_u3) from=$&tstart to=$&tstop
meas tran vgd4 max v(vgd_u4) from=$&tstart to=$&tstop
meas tran vsw1 max v(vsw_u1) from=$&tstart to=$&tstop
meas tran vsw2 max v(vsw_u2) from=$&tstart to=$&tstop
meas tran vsw3 max v(vsw_u3) from=$&tstart to=$&tstop
meas tran vsw4 max v(vsw_u4) from=$&tstart to=$&tstop
let all_vds = max(max(vds1, vds2), max(vds3, vds4))
let all_vgd = max(max(vgd1, vgd2), max(vgd3, vgd4))
let all_switch = max(max(vsw1, vsw2), max(vsw3, vsw4))
echo "pout_3on_dbm = $&pout_dbm"
echo "de_3on_pct = $&de"
echo "settle_db = $&settle"
echo "vmim_peak_v = $&mim"
echo "vds_peak_all_v = $&all_vds"
echo "vgd_peak_all_v = $&all_vgd"
echo "vsw_peak_v = $&all_switch"
meas tran xlow1 min v(xlow_u1) from=$&tstart to=$&tstop
meas tran xlow2 min v(xlow_u2) from=$&tstart to=$&tstop
meas tran xlow3 min v(xlow_u3) from=$&tstart to=$&tstop
let x_on_min = min(min(xlow1, xlow2), xlow3)
echo "x_on_min_v = $&x_on_min"

* 1 ON
alterparam units_on = 1
reset
tran $&tstep $&tstop $&tstart
let phase = 2 * pi * f0 * (time - tstart)
let last = length(time) - 1
let cosine = integ(v(out) * cos(phase))
let sine = integ(v(out) * sin(phase))
let vout1 = sqrt(cosine[last] * cosine[last] + sine[last] * sine[last]) / period
let pout = vout1 * vout1 / (2 * r0)
let pout_dbm = 10 * log10(pout * 1000)
meas tran isup avg i(vsup) from=$&tstart to=$&tstop
let de = 100 * pout / (-isup * vs)
meas tran vrms_early rms v(out) from=$&tstart to=$&tmid
meas tran vrms_late rms v(out) from=$&tmid to=$&tstop
let settle = abs(20 * log10(vrms_late / vrms_early))
meas tran mim max v(vmim) from=$&tstart to=$&tstop
meas tran vds1 max v(vds_u1) from=$&tstart to=$&tstop
meas tran vds2 max v(vds_u2) from=$&tstart to=$&tstop
meas tran vds3 max v(vds_u3) from=$&tstart to=$&tstop
meas tran vds4 max v(vds_u4) from=$&tstart to=$&tstop
meas tran vgd1 max v(vgd_u1) from=$&tstart to=$&tstop
meas tran vgd2 max v(vgd_u2) from=$&tstart to=$&tstop
meas tran vgd3 max v(vgd_u3) from=$&tstart to=$&tstop
meas tran vgd4 max v(vgd_u4) from=$&tstart to=$&tstop
meas tran vsw1 max v(vsw_u1) from=$&tstart to=$&tstop
meas tran vsw2 max v(vsw_u2) from=$&tstart to=$&tstop
meas tran vsw3 max v(vsw_u3) from=$&tstart to=$&tstop
meas tran vsw4 max v(vsw_u4) from=$&tstart to=$&tstop
let all_vds = max(max(vds1, vds2), max(vds3, vds4))
let all_vgd = max(max(vgd1, vgd2), max(vgd3, vgd4))
let all_switch = max(max(vsw1, vsw2), max(vsw3, vsw4))
echo "pout_1on_dbm = $&pout_dbm"
echo "de_1on_pct = $&de"
echo "settle_db = $&settle"
echo "vmim_peak_v = $&mim"
echo "vds_peak_all_v = $&all_vds"
echo "vgd_peak_all_v = $&all_vgd"
echo "vsw_peak_v = $&all_switch"
meas tran xlow1 min v(xlow_u1) from=$&tstart to=$&tstop
let x_on_min = xlow1
echo "x_on_min_v = $&x_on_min"
.endc
.end
