Gate path of the core: differential input impedance at the carrier, all units on
* Study deck of make rc-nets, not a bench of the configuration: run on the rc netlist as extracted
* and with the pieces of INP and INN joined, the difference of the real parts is the effective
* series resistance of the two gate paths, INP's and INN's. The drains sit at the supply, the
* gates at their bias through the core's own feeds, and a DC-free test current of 1 A drives INP
* against INN.
.include $ROOT/build/sizing/design.param

vsup vdd 0 {vdd}
ibias vdd ibias {ibias}
xdut inp inn ibias vdd vdd vdd vdd dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 vdd 0 pa_core
vd1 dp1 vdd 0
vd2 dn1 vdd 0
vd3 dp2 vdd 0
vd4 dn2 vdd 0
vd5 dp3 vdd 0
vd6 dn3 vdd 0
vd7 dp4 vdd 0
vd8 dn4 vdd 0
iin inn inp dc 0 ac 1
vfc fc 0 {fcarrier}

.control
set noinit
set num_threads = 1
op
let f0 = v(fc)
ac lin 1 $&f0 $&f0
let z = v(inp) - v(inn)
let zre = real(z)
let zim = imag(z)
echo "zin_re_ohm = $&zre"
echo "zin_im_ohm = $&zim"
.endc
.end
