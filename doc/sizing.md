# Sizing

The sizing tool (`tclsh sizing/size.tcl`) reads `design/pa_core.tcl` and the technology tables in
`sizing/tech/`, and writes into `build/`: the parameter file `sizing/pa_core.params.tcl`, the
schematics `netlist/pa_stack.spice`, `pa_unit.spice` and `pa_core.spice`, the same schematics with
the drawn wiring as capacitors for studies (`wired/netlist/`), the combiner model
`sizing/combiner.spice`, the bench parameters `sizing/design.param`, the probes the benches read
(`sizing/probes.spice`) and the hand-check decks in `sizing/check/`. It never runs the simulator.
Each step below is one procedure in `sizing/lib/`, and every chosen or derived value is written to
the parameter file. Steps 2 to 7 are solved as one fixed point: the string's efficiency and power
factor set the drain load, the load sets the device width, the width sets the drain capacitance
that the string is solved with and the current that the bypass is sized for, and the bypass sets
the MIM left for the off-state branches. The loop ends when the finger count and the bypass plates
repeat.

The layout draws the parameter file, and CI signs off that core. `size.tcl -sizes FILE` writes
the netlists and bench files of an earlier parameter file without sizing. The sizes of commit
dee9339, the last core with the NMOS bypass, are kept as such a case in
`tests/cases/dee9339.params.tcl`.

## Unit amplifier

**Swing (step 1).** The knee is a design choice, Vknee = knee_fraction VDD, and the swing per side
is Vpk = VDD - Vknee. Step 4 sizes the stack so that its on resistance at the peak current drops
exactly Vknee.

**Unit power (step 2).** One winding pair of coupling k and winding Q on both sides passes at best

    eta_comb = x / (1 + sqrt(1 + x))^2,   x = k^2 Q^2

of the drain power to the load (0.752 at k = 0.7 and Q = 10). The first pass takes that figure,
and later passes take the 4-on efficiency of the solved string, so each of the N units delivers
Pu = Psat / (N eta_comb) at its drains.

**Drain load (step 3).** With 2 Vpk of differential swing across a drain admittance Y,
Pu = (2 Vpk)^2 G / 2, so G = Pu / (2 Vpk^2). With the string's 4-on power factor pf, the drain
load that step 5 must hold is 1 / abs(Y) = pf / G.

**Gate swing.** The driver is a sine of vdrive behind rdrive and the 100 pF DC block, and it
drives the m1 gates of all four units on its side, a few ohms at the carrier. The gate swing is
therefore vdrive times abs(Zg / (Zg + rdrive + Zblock)), with Zg the gates' large-signal
capacitance. That capacitance is the fundamental of the gate charge over one period, summed from
the table's Cgg and Cgd over VGS and VDS, with m1's drain at the stack junction that
`waveform::junction` finds for the gate and a drain at VDD - Vpk cos(theta). The junction falls as
the gate rises, so Cgd counts with its Miller share. The swing and the capacitance are solved
together. At the design point the gates swing 0.49 V of the 0.6 V drive at tt. Without this the
tool drove the gates at vdrive and predicted 1.29 dB more output power than the schematic gave
(`make check-hand` at commit dee9339).

**Devices (step 4).** The gate sees vgs = Vbias + Vg cos(theta), Vg the gate swing above. Vbias is the gate voltage at
which m1 carries the bias current density jbias with VDS = VDD/2 (its drain sits near half the
supply under the cascode). The drain current per um over one period is read from the lv table at
that VDS, and its Fourier terms give the peak, a0, a1 and a2 per um. The fundamental drain current
is I1 = 2 Vpk abs(Y), and the peak current is Ipk = I1 Jpk / a1. W is the larger of

    W_sat  = Ipk / Jpk                                  (carries Ipk in saturation)
    W_knee = Ipk (R1 + R2 / ratio) / Vknee              (stack drops Vknee at Ipk)

where R1 and R2 are the on resistances per um of m1 at Vbias + vdrive and of m2 at VDD - Vknee/2,
read as 0.05 V over the table current at VDS = 0.05 V, and ratio = W2/W1 (`m2_w_ratio`). The
finger count is rounded up to an even number so that both ends of a row are source, and both
finger widths must lie inside the model's range (0.15 to 10 um for sg13_lv_nmos).

**Corner currents.** At each corner the replica holds jbias, so Vbias moves with the corner. The
drain is voltage-limited where the stack could carry more than 2 (VDD - Vknee) abs(Y) and
current-limited where it can't, so I1 is the lesser of the two, and the DC and second-harmonic
currents follow from I1 by a0/a1 and a2/a1.

## The string (steps 5 and 6)

All quantities are differential and for one unit. The primary is two halves of Lh coupled at
khalf, so L1 = 2 Lh (1 + khalf), and each half couples to the secondary at kcoup, which makes
M = 2 kcoup sqrt(Lh L2). The windings carry R1 = w L1 / Q and R2 = w L2 / Q, with R1 split half in
each half. The drain network Yd is the drains' admittance, half of a side's: the stack and wiring
(capacitance and the stack's own conductance, per um of m2 from the design file), Ct, and Cx in
series with what hangs on X. In the on state X holds the switch's off admittance (from the
table, at the X bias), the shunt MIM and the X feed resistor. In the off state X holds the
switch's Ron. A MIM Cx carries the 55 mohm of each of its units in series. An NMOS Cx (gate on the
drain, diffusions on X) takes its capacitance in each state from the table's `cx` entry, weighted
over its gate-to-X swing, with the channel's Rsq L / 12 W in series and its capacitance to the
substrate at the drain and at X. A resistance of w Lh / Q
in each half of the primary would give it a Q of 19.9 instead of 10 (`tests/cases/primary_q_split.sp`,
run with ngspice 45 at L1 = 1.3 nH), so the template in `models/combiner.spice` carries R1 / 2 a
half, and `tests/combiner.test` measures the primary Q by .ac.

With a unit's differential drain current I, the T model of the winding pair gives, at the
secondary,

    Voc = jwM I / (1 + Yd Z1),   Zth = Z2 + (wM)^2 Yd / (1 + Yd Z1),   Z1 = R1 + jwL1, Z2 = R2 + jwL2

With n units on, the secondaries in series, the series reactance X of Cser and the load RL,

    Is = n Voc_on / (RL - jX + n Zth_on + (4 - n) Zth_off)
    V_on = (Z1 I - jwM Is) / (1 + Yd_on Z1),   V_off = -jwM Is / (1 + Yd_off Z1)

An on unit sees V_on / I as its drain load. Its power factor is Re V_on / abs(V_on), and the
string passes eta = Is^2 RL / (n Re V_on) of the drain power to the load (for I = 1 A).

**Series capacitance.** The load current, and so the gain, is the same with 4 and with 2 on when
abs(A - jX) = 2 abs(B - jX), with A = RL + 4 Zth_on and B = RL + 2 Zth_on + 2 Zth_off, which is

    3 X^2 + (2 Im A - 8 Im B) X + 4 abs(B)^2 - abs(A)^2 = 0

Of the positive roots the tool takes the one with the lower string voltage at 4 on. X midway
between the two loop reactances, (Im A + Im B) / 2, leaves equal and opposite residues instead.
The tool records the gain change it would give (cs_midway_pf, gain_change_midway_db) to show what
the root avoids. With cser_split, Cser is drawn as one capacitor of 4 Cser beside each secondary,
and each of the three sections between capacitors gets a bleed resistor to ground.

**Drive of each state.** An on drain saturates at abs(V_on) = 2 Vpk, so the drive that saturates a
state is 2 Vpk / abs(V_on). The power, the string voltage abs(Is) X and the off drain's swing
abs(V_off) / 2 a side follow from it. The on drains of the 2-on state swing close to VDD rather
than Vpk, so the off-drain bound is judged with the 2-on drive scaled by VDD / Vpk.

**Search.** For every candidate of L1, L2, Cx, switch width and Ct the tool sets the shunt at X to
what the X swing rule leaves over the switch's off capacitance (Cx over all capacitance at X at
most x_swing_max), takes X from the root, and scores the 4-on efficiency times power factor,
penalised by every bound of the design file: worst gain change over Con x (1 - con_spread) and
x (1 + con_spread), 4-on power factor, drain load within z_tolerance of step 3's, off-drain
swing, X swing, string voltage, branch Q 1 / (w Cx (Ron + Rcx)), the 2-on efficiency ratio of the
string, and the MIM of the off-state branches as whole plates against what the kit's area leaves
beside the last pass's bypasses. It runs a log-spaced grid and then an evolution from a fixed seed (ten parents, forty
children a generation, 45 generations, the step shrinking by 7 % a generation) from the best
distinct grid points and the last pass's point.

**Drawn network (step 6).** Ct, a MIM Cx and the shunt become whole square cap_cmim plates of at
most mim_unit_um a side (as few as that allows, no shunt where the switch and wiring already load X
enough), an NMOS Cx whole fingers of decap_wf_um in rows of cx_row_fingers, and the switch whole
fingers of sw_finger_w_um. The string is solved again with them and with Cwire scaled to the
device width. On the drawn point
Con = Cdev + Cwire + Ct + Cx (Csh + Csw + Cxwire) / (Cx + Csh + Csw + Cxwire). Once the fixed point has settled,
the tool stops with a message naming the key of any bound the drawn point misses by more than the
slack that rounding may use up, and names sw_w_max_um as well when the switch is at its largest.

## Bypass and damping (step 7)

Both drain currents of a unit meet at the centre tap, so its 2 fcarrier current is 2 W a2 at the
worst corner. The bypass is a cap_cmim array from VDD to VSS beside each unit, plates of
mim_unit_um a side, with no series resistance but the plates' own 55 mohm each. The array at the
least MIM corner (x 0.9) must hold the ripple to ripple_max_mv on its own:

    abs(0.055 / n + 1 / (j 2 pi 2 fcarrier n C_plate 0.9)) 2 W a2 <= ripple_max

NMOS tiles of bypass_bulk_pf may be added beside the plates as bulk decoupling (none in the present
design), and the ripple sizing does not count them.

One series RC across the core supply damps the supply feed (lfeed, rfeed) with the bypass of all
units. Its capacitance is sized from the supply's overshoot when one unit goes off under drive.
The largest drop of the supply current from one state to the next (4 to 3, 3 to 2, 2 to 1 on, at
every corner, from the predictions) is applied to the feed, the bypass and the branch, and the
node's peak rise is found by a fixed-step transient in the tool (backward Euler, 1 ps, 20 ns). C is
the least multiple of the bypass on the ladder 1, 1.5, 2, 3, 4, 6, 8, 12, 16, up to
damping_ratio_max, whose overshoot holds overshoot_max_mv, and R = sqrt(Lfeed / C). C is NMOS tiles
of the longest gate up to damp_gate_l_um whose channel holds at most 0.8 R, because a long gate
gives fewer devices and its channel is part of R. The rest of R is built from equal rppd bars in
parallel, each long enough for the bar to outweigh its heads
(R = 260 l / (w + 0.006) + 70 / w ohm, w and l in um). The cascode-gate decoupling (cg_decouple_pf)
uses the NMOS tile of 2 um gates and is sized at fcarrier.

The kit's NMOS model is quasi-static, so the benches see neither the damping tiles' nor an NMOS
Cx's channel resistance. The tool adds them by hand.

## MIM budget and the Cx device

The kit's rule values recommend at most 174800 um2 of MIM a chip (Mim_gR), and every plate is at
most 33.8 um a side, so that its Metal5 with MIM.c stays within the 35 um past which Slt.i asks for
slits. The tool sums the MIM of the core as drawn, four units of bypass plates and two Ct, Csh and
(if MIM) Cx a side, and holds it inside the kit's area as a bound of its fixed point. It stops with
a message that names the bypass and branch areas and the shortfall, and writes nothing, when no
network fits.

The core takes nearly all of the kit's figure, and the rest of the transmit chain, the phase
interpolator of the next release among it, must share what is left. The parameter file gives it as
mim_left_um2, 1604 um2 for the committed design (`make sizing` at commit 87ddf60),
so the next release's blocks use no MIM unless the PA gives some back (design review K3).

The tool sizes the off-state branch with both Cx devices. The one that the design file names
(cx_device) is sized with every bound and the MIM area, and the other without the MIM bound, to
show what it would need. Both go into the parameter file under `designs`. `make sizing` at commit
27e4c74 gives:

| figure | Cx on cap_cmim (chosen) | Cx on sg13_lv_nmos |
|---|---|---|
| core MIM (bypass + branches) | 173196 um2 (68546 + 104649) | 88875 um2 (86825 + 2049) |
| m1 and m2 a side | 108 fingers of 10 um | 152 fingers of 10 um |
| Cx a side | 12 plates of 32.58 um, 19.2 pF | 200 fingers of 10 x 1 um, 23.1 pF |
| branch Q (off state) | 29.5 | 9.9 |
| 4-on power factor | 0.841 | 0.690 |
| gain change at Con x 0.88 / x 1.12 | 0.45 / 0.30 dB | 0.42 / 0.70 dB |
| predicted psat_4on, tt / ss_hot_low | 21.82 / 20.91 dBm | 21.47 / 20.71 dBm |
| predicted de_4on, tt / ss_hot_low | 28.8 / 26.5 % | 23.5 / 22.2 % |
| off swing with 3 / 2 / 1 on, ff_cold_high | 0.278 / 0.181 / 0.087 V | 0.244 / 0.159 / 0.076 V |
| extracted devices (estimate) | 7498 | 8897 |
| bounds of the design file | all held | gain change, power factor and drain load missed |

We chose the MIM Cx. The NMOS capacitor is about eight times denser, but in the on state it
carries the drain's divider current through its channel, 5.5 kohm/sq at 0.7 V gate to X, which is
0.2 ohm in series with Cx, and doubles the on-state loss of the drain network. Its gate
also adds 0.24 fF/um to the drain and its diffusions 1.2 fF/um at X. A search with the same
model but no channel resistance holds every bound, so the loss decides it. The cost of the MIM Cx
is the bypass: it is left 15 plates (25.8 pF) a unit, sized for 110 mV of ripple at the worst
corner on its own, where the NMOS design, with its larger current, takes 19 plates and leaves half the area free. The schematic shows what that
ripple costs (below).

## Bias (step 8)

A diode-connected replica of m1, built from whole m1 fingers, carries IBIAS, so the replica width
is IBIAS / jbias. Its gate feeds INP and INN through rppd bars of gate_feed_kohm. The replica sits
at VDS = VGS and m1 under its cascode near VDD / 2, so m1 carries jbias times the table's current
ratio between the two. Iq is that on every m1, plus IBIAS and the X dividers. Each unit's X bias
comes from EN through a divider of x_divider_kohm and a feed of x_feed_kohm a side.

## Predictions (step 9)

The tool predicts every state, 4, 3, 2 and 1 units on, at every corner. In each state the drain
amplitude of an on unit is where the fundamental of its saturated current builds it across the
drain load of the string solve, but no more than VDD less the knee. The knee is the stack's on
resistance times the peak current, so it scales from the design point (Vknee at the fundamental
of step 4) with the corner's resistance and with the state's current, 2 Vpk over its drain load.
The current of a side over one period is the stack's, m1 at Vbias + Vg cos(theta) with the
corner's gate swing and m2 with its gate at VDD, with the drain at VDD - Vpk cos(theta) and the
junction where both carry the same current. Output power scales from the string solve with that
current, and the DC current follows from the same waveform. The off drains' swing scales with the
load current, and the off cascode's drain-to-gate peak is VDD plus that swing.

The tool also predicts the stress of every device in every state, as the benches' probes measure
it:

| device | drain to source | drain to gate |
|---|---|---|
| cascode of an on unit | Vpk + Vbias, its junction at VDD - Vbias while m1 is off | Vpk, its gate at VDD |
| cascode of an off unit | VDD + off swing, its junction held near VSS by m1 | VDD + off swing, its gate at VSS |
| switch of an on unit | X's bias + X's share of Vpk (Cx over Cx, Csh, the switch and the wiring at X) | the same, its gate at VSS |

The largest of each goes into the parameter file as vds_peak_all, vgd_peak_all and vsw_peak of
each state, and the tool prints every one past stress_max_v (1.5 V) without stopping. For the
committed design (`make build` on commit 51fd3a5) it prints seven, all at the cascodes:

| state | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| 3 on | | | 1.543 V drain to source (on cascode), 1.538 V drain to gate (off cascode) |
| 2 on | 1.541 V drain to source | | 1.599 V drain to source |
| 1 on | 1.578 V drain to source | 1.530 V drain to source | 1.633 V drain to source |

The junction's level leaves out the body effect on the cascode's threshold, so the on unit's
drain-to-source figure reads low where the drain swings most: 1.633 V with 1 on at ff_cold_high,
where the stress bench gives 1.765 V (`.ci/run` on commit 3120309). The switch's figure reads low
there too, 1.444 V against 1.748 V. In that run X falls only to -0.27 V, where the switch starts
to conduct, so X's mean rises from its 0.5 V bias to about 0.74 V.

The centre-tap ripple is 2 a2 of the 4-on state, shared between the drains' own capacitance to
VSS at 2 fcarrier (device, wiring, Ct and the branch) and the centre tap, where the unit's bypass
plates and a quarter of the damping branch hold it. The primary halves, coupled at 0.99, leave
the common mode almost no inductance. About three quarters of the current reaches the centre tap.

The extracted device count is a design figure, because the extracted transients' run time
follows it. The tool counts one device a finger and one a MIM plate or rppd bar, as Magic
extracts them. On the sizes of commit dee9339 that gives 9117 and on the present design 7498,
the figures of their extracted cores (`tests/sizing.test` count-1.1 and count-1.2). The cap_cmim
bypass took 1280 NMOS bypass fingers out of the count.

## Strap currents (step 9)

The DC current of one drain is the largest corner current times strap_margin. The margin stands
for what the conduction-shape estimate leaves out at saturation until the psat bench measures the
real current. A unit's common source and its centre tap carry two drains, and the core supply all
eight. Each strap gets the least contact and via counts and metal widths that the kit's current
densities allow (SG13G2 process specification, section 2.15):

| layer | limit |
|---|---|
| contact | 0.3 mA each |
| Via1 to Via4 | 0.4 mA each |
| TopVia1 | 1.4 mA each |
| TopVia2 | 10 mA each |
| Metal1 | 1 mA/um |
| Metal2 to Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |

A drain of 42 mA thus needs 140 contacts, 105 vias a level, 30 TopVia1 and 5 TopVia2.

## Gate path resistance

One side's gates are about 8.7 ohm of reactance behind the 5 ohm source, so each ohm of series
wiring costs about 0.43 dB of gate swing (design review m3). `sizing/gatepath.tcl` reads the drawn
gate path that `layout/pa_core.tcl` writes (`build/layout/pa_core.gatepath.tcl`, lengths and widths
in um) and the kit's wire table (`sizing/tech/sg13_kit.tcl`: the sheet and cut resistances of the
kit's Magic extraction rules). Each part counts its resistance times the square of the share of
the side's gate current that it carries: the stub and the bus carry it all or split it at the four
risers, and each unit's riser, post, crossing, stack bus and taps carry a quarter. A bus fed from
one end that gives its current out evenly counts a third of its end-to-end resistance. `make build`
runs it after the core's layout and stops when a side lies past `rgate_max_ohm` (0.25 ohm). On the
core of commit e46cd47:

| part | INP | INN |
|---|---|---|
| stub or feed to the top edge | 0.0190 | 0.0029 |
| core bus, fed between units 2 and 3 | 0.0423 | 0.0402 |
| riser | 0.0520 | 0.0517 |
| INN riser over the INP bus | | 0.0084 |
| riser post, Via2 to TopVia2 | 0.0077 | 0.0077 |
| unit crossing | 0.0431 | 0.0059 |
| stack bus, end to first tap | 0.0037 | 0.0037 |
| stack bus, Metal1 and Metal2 | 0.0419 | 0.0419 |
| taps, four poly contacts each | 0.0136 | 0.0136 |
| side | 0.2233 | 0.1760 |

INP carries the 52 um crossing over the unit's CG column and the stub through the INN bus, which
INN has not. `tests/gatepath.test` holds the stack bus to a hand figure (0.04193 ohm), a bus with
lumped taps fed between them in both orders of the taps, and the bound just past and just inside.
The rc study checks the sum of both sides against the input impedance with and without the INP
and INN pieces joined (`doc/core_layout.md`, Wire resistance).

## Drain wiring capacitance (step 6)

Two keys of the design file carry the wiring of the drawn unit. cwire_ff is what the unit's layout
adds to each drain, and xwire_ff what it adds at X, mostly the switch's drain sheet over its own
source wiring. The tool scales the first with the stack width and the second with the switch
width, and counts the wiring at X with the switch's off capacitance, so the shunt Csh shrinks by
it. Both come from the whole core extracted with capacitance, and their sum predicts the
on-state drain capacitance that an .ac of the extracted core gives to 1.3 % (`doc/core_layout.md`).
The schematic has no wiring, so the combiner tests size the design with xwire_ff at 0, while
`make check-hand` and `make study` take the wired netlists, which add both as capacitors.

The design file keeps the wiring of commit f0aa96d's core, which the tool scales to 607.3 fF a
drain and 1321.5 fF at X for the present design. Its own drawn core (commit 5fb1682, extracted
with capacitance) gives 614.0 fF on DP1, less its 163.1 fF to XP, and 1448 fF on XP. With those
figures the fixed point finds no design at the same targets: its passes move between about 108
and 128 fingers a side and end near 128, where the gain change over the Con spread misses by
0.70 dB (`tests/sizing.test` fixedpoint-1.1, a listed miss). With the same wiring, size.tcl of
commit 5fb1682 finds no design either at output targets of 21.6 to 21.9 dBm or ripple bounds of
100 to 108 mV, each run missing a bound of the drain network or the MIM, and settles at 102
fingers only for 21.5 dBm. So the present design stays as sized, and signoff judges its
extracted core, which carries the drawn wiring.

cwire_stack_ff is the stack's share alone, which `make check-cdrain` holds the extracted pa_stack
to. We take it from the .ac difference of the extracted and the schematic stack that
`make check-cdrain` prints (larger drain of each, operating point in `doc/pa_stack.md`), not from
the sum of extracted capacitors that `make cwire` prints. On the same layout the sum is 473.8 fF
and the difference 393.3 fF.

The reader is not at fault. We split the gap on DP with the extracted netlist:

| netlist | DP |
|---|---|
| schematic as written (drawn junctions, pre_layout=1) | 590.5 fF |
| schematic with pre_layout=0 | 492.9 fF |
| extracted, every wiring capacitor removed | 506.9 fF |
| extracted | 974.4 fF |

- The extracted capacitors load DP with 467.6 fF, 98.7 % of what `make cwire` sums. The ones to
  the m1-m2 junctions, which follow DP a little, come to only 9.0 fF.
- Magic writes pre_layout=0 on every extracted device, while the schematic keeps the kit's default
  of 1. The default lengthens the modelled gate overlap (lov, by 9 nm) and charge length (dlq, by
  20 nm) to stand in for layout capacitance that an extraction reports on its own, and it is worth
  97.5 fF a drain. Schematic plus summed wiring therefore counts that capacitance twice.
- The gate and source resistance of the extracted wiring adds 13.9 fF.

The reader can't see the schematic's allowance, so a corrected sum would need the device model.
The .ac difference holds all three effects at the frequency and bias where the drain works, and the
check holds the committed figure to it within 5 %.

## Design point

`make sizing` on `design/pa_core.tcl` (target 21.7 dBm at tt, VDD = 1.2 V, jbias = 5 uA/um,
vdrive = 0.6 V behind 5 ohm, knee at 0.2 VDD, ripple at most 110 mV) settles in four passes, at commit
27e4c74.

| quantity | value |
|---|---|
| m1 and m2 a side | 108 fingers of 10 um, 1080 um |
| gate swing at tt | 0.488 V of 0.6 V |
| L1, L2, Cser | 1.26 nH, 2.22 nH, 0.53 pF |
| Ct, Cx, Csh a side | 1 plate of 9.2 um, 12 plates of 32.58 um, 1 plate of 16.1 um |
| switch a side | 552 fingers of 10 um |
| unit bypass | 15 plates of 33.8 um, 25.8 pF |
| damping branch | 8 times the bypass, 873 pF of 8 um gates, 0.24 ohm of rppd |
| overshoot on one unit's step (164 mA) | 85 mV |
| core MIM | 173196 um2 of 174800 um2 |
| extracted devices (estimate) | 7498 |
| predicted Iq, tt | 49.1 mA |

## Rules for parts not written yet

EN edges: RF drive is off from before each EN edge until node X has settled, unless an edge
sequence that is safe under drive is designed and an EN-edge transient holds VDS, VGD and X.

## Hand check

`make check-hand` simulates the schematic at tt with five decks that the tool writes into
`build/sizing/check/`, and holds the results to the predictions in
`build/sizing/pa_core.params.tcl`. The decks take the netlists of `build/wired/`, which carry the
drawn wiring as capacitors at each drain and X, so the schematic is the design point that the tool
sized. Each deck runs in its own folder under `build/check/`, one ngspice thread each, beside the
kit's `.spiceinit` and a `corner.inc` that the checker writes from the tt corner of
`signoff/pa_core.limits.toml`. The decks therefore hold no corner values, and the control blocks
read the ones they need through dummy sources. `make test` runs it.

| deck | circuit | figures |
|---|---|---|
| op | core, combiner and supply feed, 4 on, no drive | iq_ma |
| tran | 4 on at vdrive, step of a 64th of the period, 24 periods, the last two measured | pout_4on_dbm, de_4on_pct, ripple_ct_mv, settle_db |
| ac | .ac at fcarrier, then a transient at vdrive / 30, each with 4 and 2 on | gain_4on_ac_db, gain_change_db, gain_4on_tran_db, gain_change_tran_db |
| zth | one pa_unit with EN at 0 on one comb_winding, centre tap at vdd, 1 A into the secondary | zth_off_re_ohm, zth_off_im_ohm |
| stress | 3 on at vdrive with the benches' probes, 24 periods, the last two measured | vds_peak_all_3on_v, vgd_peak_all_3on_v, vsw_peak_3on_v |

The off unit's gates are held at the tool's tt gate bias. The voltage across the secondary is
then Zth in the sign convention of `combiner::thevenin`. The small-drive transient is held to the
.ac run at one point, to show that the linearised class-AB stage gives the gain a driven stage sees.
The tran deck is the psat bench's 4-on run (same supply, drive and combiner), so its ripple_ct_mv
is the figure that the tool's ripple prediction is held to.

| figure | bound |
|---|---|
| Iq | 10 % |
| Pout, 4 on | 1 dB |
| drain efficiency, 4 on | 5 points |
| gain change from 4 to 2 on, magnitude | 0.5 dB |
| \|Zth\| of one off unit | 20 % |
| centre-tap ripple at 2 fcarrier | 30 % |
| small-drive gain (4 on) and gain change against .ac | 0.2 dB |
| largest drain-source, drain-gate and switch voltage, 3 on | 0.1 V |

The check fails on a missing tool output, deck, included file or kit file, on an ngspice error
line or non-zero exit, and on a figure that is missing or not a number. A figure past its bound
fails the check unless `signoff/pending` lists it as `plan:hand:FIGURE` with its reason, and a
listed figure that holds its bound fails it too, so the list stays true.

We ran `make check-hand` at commit 27e4c74. The last two rows take the .ac figure of the same
deck as the prediction.

| figure | predicted | simulated | error |
|---|---|---|---|
| Iq | 49.14 mA | 52.76 mA | +7.4 % |
| Pout, 4 on | 21.82 dBm | 21.40 dBm | -0.42 dB |
| drain efficiency, 4 on | 28.76 % | 33.25 % | +4.49 points |
| gain change | 0.00 dB | 0.253 dB | +0.25 dB |
| \|Zth_off\| | 11.88 ohm (7.39 + j9.30) | 11.87 ohm (7.38 + j9.29) | -0.1 % |
| centre-tap ripple | 47.91 mV | 27.15 mV | -43.3 %, a listed miss |
| small-drive gain, 4 on, against .ac | 5.223 dB | 5.213 dB | -0.01 dB |
| small-drive gain change against .ac | 0.253 dB | 0.266 dB | +0.01 dB |

The stress deck came later, on the working tree of commit 3120309 (the same design):

| figure, 3 on | predicted | simulated | error |
|---|---|---|---|
| largest drain to source | 1.482 V (an on cascode) | 1.471 V (the off cascode) | -0.01 V |
| largest drain to gate | 1.459 V | 1.454 V | -0.00 V |
| largest switch voltage | 1.313 V | 1.376 V | +0.06 V |

The on units' cascodes reach 1.419 V in that deck against the predicted 1.482 V, so at tt with
3 on the model reads 0.06 V high there, while with 1 on at ff_cold_high it reads 0.13 V low.

Before the gate swing was modelled, the tool drove the gates at vdrive and predicted Pout 1.29 dB
above the schematic (commit dee9339). The schematic's gates swing 0.459 V at the fundamental, with
the crest 0.433 V above the mean, against the tool's 0.488 V. The ripple is still predicted 43 %
high. The gate swing explains about a quarter of that in the second harmonic of the tool's current
waveform, and the rest is not found yet (`plan:hand:ripple_ct_mv`). DP1 swings from 0.227 to
2.008 V with a fundamental of 0.902 V a side, and the output changes by 0.015 dB over the last
two saturated periods.

## Schematic study

`make study` runs the quiescent, psat, stress and gain benches with `signoff sim --schematic` on
the wired netlists of the tool's design, at the three CI corners, and psat at tt again with four
times the bypass plates (`size.tcl -bypass-scale 4`). We ran it on the tree of commit 27e4c74.

| figure | tt | ss_hot_low | ff_cold_high | limit |
|---|---|---|---|---|
| psat_4on | 21.41 dBm | 20.23 dBm | 22.27 dBm | at least 20 dBm |
| de_4on | 33.9 % | 30.95 % | 35.7 % | at least 25 % |
| de_ratio_2on | 0.99 | 1.07 | 0.93 | at least 0.8 |
| gain_change | 0.25 dB | 0.21 dB | 0.27 dB | at most 1 dB |
| ripple_ct_mv | 27.5 mV | 25.4 mV | 28.1 mV | |
| vds_peak_off (goal) | | | 1.496 V | at most 1.5 V |
| vgd_peak_off (goal) | | | 1.490 V | at most 1.5 V |

Iq over the 30 mismatch samples at tt lies between 45.6 and 56.2 mA, and settle_db is at most
0.034 dB. With 3 and 1 units on (stress bench) the largest VDS reaches 1.787 V and the switch
1.775 V at ff_cold_high, as on the drawn core (case R3, `plan:case:stress_every_state`).

What the ripple costs, psat at tt:

| bypass | ripple_ct_mv | pout_4on_dbm | de_4on_pct |
|---|---|---|---|
| 15 plates a unit (the design) | 27.5 mV | 21.41 dBm | 33.9 % |
| 60 plates a unit | 16.0 mV | 21.49 dBm | 33.0 % |

So the ripple of the smaller bypass costs 0.08 dB of output power and returns 0.9 points of drain
efficiency. The binding rows hold at every corner on the schematic, but psat_4on at ss_hot_low
lies 0.23 dB above its limit, under the 20.5 dBm that the budget asks with wire resistance
(`plan:budget:psat_ss_hot_low`).
