PA core at the saturating drive, 3 and 1 units on
* The device stress of the states that the psat bench leaves out, as its own run so that both
* share the cores; its control block is the psat bench's loop over the states. The combiner, the
* supply feed and the driver are bench elements. Units go off from the top (EN4 first). Every run
* has a fixed step of a 64th of the carrier period and stops after 24 periods, as the psat bench
* (doc/core_layout.md, Settling); the last two are kept and measured.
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

* EVERY STATE, one run each: 3 on, then 1 on
foreach n 3 1
  alterparam units_on = $n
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
  meas tran isup_early avg i(vsup) from=$&tstart to=$&tmid
  meas tran isup_late avg i(vsup) from=$&tmid to=$&tstop
  let isup_change = 100 * abs(isup_late / isup_early - 1)
  let de = 100 * pout / (-isup * vs)
  meas tran vrms_early rms v(out) from=$&tstart to=$&tmid
  meas tran vrms_late rms v(out) from=$&tmid to=$&tstop
  let settle = abs(20 * log10(vrms_late / vrms_early))
  meas tran mim max v(vmim) from=$&tstart to=$&tstop
  echo "pout_{$n}on_dbm = $&pout_dbm"
  echo "de_{$n}on_pct = $&de"
  echo "settle_db = $&settle"
  echo "isup_change_pct = $&isup_change"
  echo "vmim_peak_v = $&mim"
  * Stress of every unit, on and off, and the lowest X of the on units
  let all_vds = 0
  let all_vgd = 0
  let all_switch = 0
  let off_vds = 0
  let off_vgd = 0
  let x_on_min = 10
  foreach u 1 2 3 4
    meas tran vds max v(vds_u$u) from=$&tstart to=$&tstop
    meas tran vgd max v(vgd_u$u) from=$&tstart to=$&tstop
    meas tran vsw max v(vsw_u$u) from=$&tstart to=$&tstop
    meas tran xlow min v(xlow_u$u) from=$&tstart to=$&tstop
    let all_vds = max(all_vds, vds)
    let all_vgd = max(all_vgd, vgd)
    let all_switch = max(all_switch, vsw)
    if $u <= $n
      let x_on_min = min(x_on_min, xlow)
    else
      let off_vds = max(off_vds, vds)
      let off_vgd = max(off_vgd, vgd)
    end
  end
  echo "vds_peak_all_v = $&all_vds"
  echo "vgd_peak_all_v = $&all_vgd"
  echo "vsw_peak_v = $&all_switch"
  echo "x_on_min_v = $&x_on_min"
  if $n < 4
    echo "vds_peak_off_v = $&off_vds"
    echo "vgd_peak_off_v = $&off_vgd"
  end
end
.endc
.end
