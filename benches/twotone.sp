PA core two-tone intermodulation, 4 units on
* Tones at fcarrier - 40 MHz and fcarrier + 40 MHz (2.36 and 2.44 GHz), each of vdrive / 4 on a
* side, so the peak envelope is half the saturating drive (6 dB down). Their common period is
* 25 ns. The run has a fixed step of a 64th of the carrier period, settles for 10 ns and keeps
* one common period, over which the Fourier terms of v(out) are taken.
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

* DRIVER
vsp sp sp2 dc 0 sin(0 {vdrive / 4} {fcarrier - 40e6})
vsp2 sp2 0 dc 0 sin(0 {vdrive / 4} {fcarrier + 40e6})
vsn sn sn2 dc 0 sin(0 {-vdrive / 4} {fcarrier - 40e6})
vsn2 sn2 0 dc 0 sin(0 {-vdrive / 4} {fcarrier + 40e6})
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
let spacing = 40e6
let window = 1 / spacing
let tstep = 1 / (64 * f0)
let tstart = 10e-9
let tstop = tstart + window

tran $&tstep $&tstop $&tstart
let last = length(time) - 1
let t = time - tstart
let c1 = integ(v(out) * cos(2 * pi * (f0 - spacing) * t))
let s1 = integ(v(out) * sin(2 * pi * (f0 - spacing) * t))
let c2 = integ(v(out) * cos(2 * pi * (f0 + spacing) * t))
let s2 = integ(v(out) * sin(2 * pi * (f0 + spacing) * t))
let c3 = integ(v(out) * cos(2 * pi * (f0 - 3 * spacing) * t))
let s3 = integ(v(out) * sin(2 * pi * (f0 - 3 * spacing) * t))
let c4 = integ(v(out) * cos(2 * pi * (f0 + 3 * spacing) * t))
let s4 = integ(v(out) * sin(2 * pi * (f0 + 3 * spacing) * t))
let lower = 2 * sqrt(c1[last] * c1[last] + s1[last] * s1[last]) / window
let upper = 2 * sqrt(c2[last] * c2[last] + s2[last] * s2[last]) / window
let im_lower = 2 * sqrt(c3[last] * c3[last] + s3[last] * s3[last]) / window
let im_upper = 2 * sqrt(c4[last] * c4[last] + s4[last] * s4[last]) / window
let im3 = 20 * log10(max(im_lower, im_upper) / min(lower, upper))
let ptones = (lower * lower + upper * upper) / (2 * r0)
let ptones_dbm = 10 * log10(ptones * 1000)
echo "im3_dbc = $&im3"
echo "ptones_dbm = $&ptones_dbm"
.endc
.end
