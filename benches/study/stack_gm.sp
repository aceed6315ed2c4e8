One unit's pa_stack at the carrier, into a tuned load a side, driven as a quarter of the core
* Study deck of make stack-rc, not a bench of the configuration. Run on the stack extracted with
* capacitance, with rc, and with rc less its VSS pieces (sizing/join_pieces.tcl): the differences
* are what the stack's own wiring resistance costs, apart from the unit and the core around it.
* Each drain sees 14.7 ohm, the tool's 0.950 V drain amplitude over its 64.8 mA fundamental a drain
* at tt, in a tank of Q 3 at the carrier that takes the stack's own drain (about 1.4 pF) into its
* capacitance. Each gate is driven by 0.6 V behind 20 ohm (a quarter of the core's 5 ohm source)
* and a DC block, at the tool's tt gate bias through 10 kohm. CG sits at the supply.
* 16 periods at a 64th of the period; the last two are measured.
.lib cornerMOSlv.lib mos_tt
.include $NETLIST
.param vbias = 0.464 rl = 14.7 f0 = 2.4e9 ctank = 12p cdrain = 1.4p
xdut inp inn dp dn cg 0 pa_stack
vcg cg 0 1.2
vdd vdd 0 1.2

* DRIVER
vsp sp 0 dc 0 sin(0 0.6 {f0})
vsn sn 0 dc 0 sin(0 -0.6 {f0})
rsp sp ap 20
rsn sn an 20
cgp ap inp 100p
cgn an inn 100p
rbp inp bias 10k
rbn inn bias 10k
vbias bias 0 {vbias}

* LOAD
lp vdd dp {1 / ((6.2831853 * f0) ^ 2 * (ctank + cdrain))}
ln vdd dn {1 / ((6.2831853 * f0) ^ 2 * (ctank + cdrain))}
ctp dp 0 {ctank}
ctn dn 0 {ctank}
cbp dp rp 1n
cbn dn rn 1n
rp rp 0 {rl}
rn rn 0 {rl}

.control
set num_threads = 1
let period = 1 / 2.4e9
let tstep = period / 64
let tstop = 16 * period
let tstart = tstop - 2 * period
tran $&tstep $&tstop $&tstart
let phase = 2 * pi * 2.4e9 * (time - tstart)
let last = length(time) - 1
let vd = v(rp) - v(rn)
let cosine = integ(vd * cos(phase))
let sine = integ(vd * sin(phase))
let v1 = sqrt(cosine[last] * cosine[last] + sine[last] * sine[last]) / period
let pout = v1 * v1 / (2 * 2 * 14.7)
let pout_dbm = 10 * log10(pout * 1000)
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let idd_ma = -1000 * idd
echo "stack pout_dbm $&pout_dbm idd_ma $&idd_ma"
.endc
.end
