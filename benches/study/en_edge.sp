PA core at the saturating drive, EN stepped from 4 on to 1 and back, one unit at a time
* Study deck of make en-edges, not a bench of the configuration. The drive starts with 4 on and
* settles for 24 periods, then EN4, EN3 and EN2 fall and EN2, EN3 and EN4 rise, one edge every
* 160 periods. A unit's switch gate and cascode gate take about 115 periods at tt to follow EN,
* so each window, from its edge to the next, holds one whole step. X of a unit turned on recharges
* through its bias resistors with a time constant near 1900 periods at tt, which no window reaches.
* Fixed step of a 64th of the carrier period.
.include $ROOT/build/sizing/combiner.spice
.include $ROOT/build/sizing/design.param
.include $ROOT/build/sizing/probes.spice

* EDGE TIMES
* An EN edge of 30 ps, as from a small inverter beside the core
.param settle_periods = 24
.param edge_periods = 160
.param tedge = 30p
.param tedge1 = {settle_periods / fcarrier}
.param tedge2 = {(settle_periods + edge_periods) / fcarrier}
.param tedge3 = {(settle_periods + 2 * edge_periods) / fcarrier}
.param tedge4 = {(settle_periods + 3 * edge_periods) / fcarrier}
.param tedge5 = {(settle_periods + 4 * edge_periods) / fcarrier}
.param tedge6 = {(settle_periods + 5 * edge_periods) / fcarrier}

* SUPPLY
vsup sup 0 {vdd}
lfeed sup feed {lfeed}
rfeed feed vdd {rfeed}
ibias vdd ibias {ibias}

* CORE AND COMBINER
xdut inp inn ibias en1 en2 en3 en4 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core
xcomb dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd out combiner
ven1 en1 0 {vdd}
ven2 en2 0 pwl(0 {vdd} {tedge3} {vdd} {tedge3 + tedge} 0 {tedge4} 0 {tedge4 + tedge} {vdd})
ven3 en3 0 pwl(0 {vdd} {tedge2} {vdd} {tedge2 + tedge} 0 {tedge5} 0 {tedge5 + tedge} {vdd})
ven4 en4 0 pwl(0 {vdd} {tedge1} {vdd} {tedge1 + tedge} 0 {tedge6} 0 {tedge6 + tedge} {vdd})

* DRIVER
vsp sp 0 dc 0 sin(0 {vdrive} {fcarrier})
vsn sn 0 dc 0 sin(0 {-vdrive} {fcarrier})
rsp sp ap {rdrive}
rsn sn an {rdrive}
cbp ap inp {cblock}
cbn an inn {cblock}

* PARAMETERS THE CONTROL BLOCK READS
vfc fc 0 {fcarrier}
vsettle settle 0 {settle_periods}
vwindow window 0 {edge_periods}

.control
set noinit
set num_threads = 1
op
setplot const
let period = 1 / op1.fc
let settle_count = op1.settle
let window_count = op1.window
let tstep = period / 64
let tstart = settle_count * period
let tstop = (settle_count + 6 * window_count) * period
tran $&tstep $&tstop $&tstart

* EVERY EDGE, to the next one
let all_vds = 0
let all_vgd = 0
let all_switch = 0
let x_min = 10
let vdd_peak = 0
let edge = 0
foreach name 4to3 3to2 2to1 1to2 2to3 3to4
  let t0 = (settle_count + edge * window_count) * period
  let t1 = t0 + window_count * period
  let edge_vds = 0
  let edge_vgd = 0
  let edge_switch = 0
  let edge_x = 10
  foreach u 1 2 3 4
    meas tran vds max v(vds_u$u) from=$&t0 to=$&t1
    meas tran vgd max v(vgd_u$u) from=$&t0 to=$&t1
    meas tran vsw max v(vsw_u$u) from=$&t0 to=$&t1
    meas tran xlow min v(xlow_u$u) from=$&t0 to=$&t1
    let edge_vds = max(edge_vds, vds)
    let edge_vgd = max(edge_vgd, vgd)
    let edge_switch = max(edge_switch, vsw)
    let edge_x = min(edge_x, xlow)
  end
  meas tran edge_vdd max v(vdd) from=$&t0 to=$&t1
  echo "vds_peak_{$name}_v = $&edge_vds"
  echo "vgd_peak_{$name}_v = $&edge_vgd"
  echo "vsw_peak_{$name}_v = $&edge_switch"
  echo "x_min_{$name}_v = $&edge_x"
  echo "vdd_peak_{$name}_v = $&edge_vdd"
  let all_vds = max(all_vds, edge_vds)
  let all_vgd = max(all_vgd, edge_vgd)
  let all_switch = max(all_switch, edge_switch)
  let x_min = min(x_min, edge_x)
  let vdd_peak = max(vdd_peak, edge_vdd)
  let edge = edge + 1
end

* WHOLE RUN
echo "en_vds_peak_v = $&all_vds"
echo "en_vgd_peak_v = $&all_vgd"
echo "en_vsw_peak_v = $&all_switch"
echo "en_x_min_v = $&x_min"
echo "en_vdd_peak_v = $&vdd_peak"
.endc
.end
