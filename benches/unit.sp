PA unit drain admittance at the carrier, unit on and unit off
* The drains are driven differentially with 1 V between DP and DN, as the primary drives them, and
* each figure is per drain (twice the differential admittance). The gates sit at the voltage of
* the core's bias replica, AC grounded as behind the driver. con_ratio is the on-state drain
* capacitance over the tool's Con, whose gain change the tool holds from Con x 0.88 to x 1.12.
.include $ROOT/build/sizing/design.param
.param unit_on = 1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd bias {ibias}
xrep bias bias 0 0 sg13_lv_nmos w={rep_w} l={rep_l} ng={rep_nf}
einp inp 0 bias 0 1
einn inn 0 bias 0 1

* UNIT
xdut inp inn dp dn en vdd 0 pa_unit
ven en 0 {vdd * unit_on}
vdp dp 0 dc {vdd} ac 0.5
vdn dn 0 dc {vdd} ac 0.5 180

* PARAMETERS THE CONTROL BLOCK READS
vfc fc 0 {fcarrier}
vcd cd 0 {con_design}

.control
set num_threads = 1
op
setplot const
let f0 = op1.fc
let w0 = 2 * pi * op1.fc
let design = op1.cd

* ON
alterparam unit_on = 1
reset
ac lin 1 $&f0 $&f0
let y = -2 * i(vdp) / (v(dp) - v(dn))
let con = imag(y) / w0
let ratio = con / design
let con_pf = con * 1e12
let gon_ms = real(y) * 1000
echo "con_pf = $&con_pf"
echo "con_ratio = $&ratio"
echo "gon_ms = $&gon_ms"

* OFF
alterparam unit_on = 0
reset
ac lin 1 $&f0 $&f0
let y = -2 * i(vdp) / (v(dp) - v(dn))
let z = 1 / y
let coff_pf = -1e12 / (w0 * imag(z))
let roff_ohm = real(z)
echo "coff_pf = $&coff_pf"
echo "roff_ohm = $&roff_ohm"
.endc
.end
