sg13_lv_nmos gate capacitance and channel sheet resistance, gate at vdd against S/D/B
* corner.inc holds the .lib section, .temp and .param vdd of one corner.
.include corner.inc

.param lg = 1
vg g 0 dc {vdd} ac 1
* Fingers of a row share their strips, which the model counts, so the row is a 20-finger device.
xc 0 g 0 0 sg13_lv_nmos w=200u l={lg*1u} ng=20
vd d 0 dc 0.01
vr r 0 dc {vdd}
xr d r 0 0 sg13_lv_nmos w=10u l=8u ng=1

.control
set noinit
op
ac lin 1 1e8 1e8
alterparam lg = 8
reset
ac lin 1 1e8 1e8
setplot const
let c1 = imag(-ac1.vg#branch) / (2 * pi * 1e8) / 20
let c8 = imag(-ac2.vg#branch) / (2 * pi * 1e8) / 20
let area_ff_per_um2 = (c8 - c1) / (10 * 7) * 1e15
let edge_ff_per_um = (c1 * 1e15 - area_ff_per_um2 * 10) / 10
let channel_ohm_sq = 0.01 / (-op1.vd#branch) * 10 / 8
echo area_ff_per_um2 $&area_ff_per_um2
echo edge_ff_per_um $&edge_ff_per_um
echo channel_ohm_sq $&channel_ohm_sq
.endc
.end
