# Sizing

The sizing tool (`tclsh sizing/size.tcl`) reads `design/pa_core.tcl` and the technology tables in
`sizing/tech/`, and writes into `build/`: the parameter file `sizing/pa_core.params.tcl`, the
schematics `netlist/pa_stack.spice`, `pa_unit.spice` and `pa_core.spice`, the combiner model
`sizing/combiner.spice`, the bench parameters `sizing/design.param`, the probes the benches read
(`sizing/probes.spice`) and the hand-check decks in `sizing/check/`. It never runs the simulator.
Each step below is one procedure in `sizing/lib/`, and every chosen or derived value is written to
the parameter file. Steps 2 to 6 are solved as one fixed point: the string's efficiency and power
factor set the drain load, the load sets the device width, and the width sets the drain
capacitance that the string is solved with. The loop ends when the finger count repeats.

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

**Devices (step 4).** The gate sees vgs = Vbias + vdrive cos(theta). Vbias is the gate voltage at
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
switch's Ron. Cx carries the 55 mohm of each of its MIM units in series. A resistance of w Lh / Q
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
swing, X swing, string voltage, branch Q 1 / (w Cx Ron) and the 2-on efficiency ratio of the
string. It runs a log-spaced grid and then an evolution from a fixed seed (ten parents, forty
children a generation, 45 generations, the step shrinking by 7 % a generation) from the best
distinct grid points and the last pass's point.

**Drawn network (step 6).** Ct, Cx and the shunt become whole square cap_cmim units (as few as
mim_unit_um allows), and the switch whole fingers of sw_finger_w_um, and the string is solved
again with them and with Cwire scaled to the device width. On the drawn point
Con = Cdev + Cwire + Ct + Cx (Csh + Csw + Cxwire) / (Cx + Csh + Csw + Cxwire). Once the fixed point has settled,
the tool stops with a message naming the key of any bound the drawn point misses by more than the
slack that rounding may use up, and names sw_w_max_um as well when the switch is at its largest.

## Bypass and damping (step 7)

Both drain currents of a unit meet at the centre tap, so its 2 fcarrier current is 2 W a2 at the
worst corner. The bypass is a thin-oxide NMOS capacitor, gate on VDD, drawn as tiles of at most
decap_rows rows of bypass_fingers fingers (decap_wf_um by bypass_gate_l_um). A finger holds
C = 12.637 W L - 0.050 W fF at tt, 0.953 of that at its least corner, and its channel, contacted on
both sides, adds R = Rsq L / (12 W) with Rsq = 3995 ohm/sq at ss_hot_low (`sizing/tech/moscap.sp`).
The fingers in parallel must hold the ripple to ripple_max at the least capacitance:

    n >= abs(R + 1 / (j 2 pi 2 fcarrier C_least)) 2 W a2 / ripple_max

rounded up to whole rows of even finger counts and to tiles of equal rows. One series RC across
the core supply damps the resonance of the supply feed (lfeed) with the bypass of all units: its
capacitance is damping_ratio times that bypass, as NMOS tiles of damp_gate_l_um gates, and
R = sqrt(Lfeed / C). The capacitor's own channel resistance is taken off R, and the rest is built
from equal rppd bars in parallel, each long enough for the bar to outweigh its heads
(R = 260 l / (w + 0.006) + 70 / w ohm, w and l in um). The cascode-gate decoupling (cg_decouple_pf)
uses the bypass tile and is sized at fcarrier the same way.

## Bias (step 8)

A diode-connected replica of m1, built from whole m1 fingers, carries IBIAS, so the replica width
is IBIAS / jbias. Its gate feeds INP and INN through rppd bars of gate_feed_kohm. The replica sits
at VDS = VGS and m1 under its cascode near VDD / 2, so m1 carries jbias times the table's current
ratio between the two. Iq is that on every m1, plus IBIAS and the X dividers. Each unit's X bias
comes from EN through a divider of x_divider_kohm and a feed of x_feed_kohm a side.

## Predictions (step 9)

In each state the drain amplitude of an on unit is where the fundamental of its saturated current
builds it across the drain load of the string solve, but no more than VDD less the knee. The knee
is the stack's on resistance times the peak current, so it scales from the design point (Vknee at
the fundamental of step 4) with the corner's resistance and with the state's current, 2 Vpk over
its drain load. The current of
a side over one period is the stack's, m1 at vbias + vdrive cos(theta) and m2 with its gate at
VDD, with the drain at VDD - Vpk cos(theta) and the junction where both carry the same current.
Output power scales from the string solve with that current, and the DC current and the
centre-tap ripple (2 a2 over the admittance of the unit's bypass and a quarter of the damping
branch) follow from the same waveform. The off drain's swing scales with the load current.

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

## Drain wiring capacitance (step 6)

Two keys of the design file carry the wiring of the drawn unit. cwire_ff is what the unit's layout
adds to each drain, and xwire_ff what it adds at X, mostly the switch's drain sheet over its own
source wiring. The tool scales the first with the stack width and the second with the switch
width, and counts the wiring at X with the switch's off capacitance, so the shunt Csh shrinks by
it. Both come from the whole core extracted with capacitance, and their sum predicts the
on-state drain capacitance that an .ac of the extracted core gives to 1.3 % (`doc/core_layout.md`).
The schematic has no wiring at X, so `make check-hand` and the combiner tests size the design with
xwire_ff at 0.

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

`tclsh sizing/size.tcl` on `design/pa_core.tcl` at commit f0aa96d (design target 22.5 dBm,
VDD = 1.2 V, jbias = 5 uA/um, vdrive = 0.6 V, knee at 0.2 VDD) settles in two passes. The
combiner and the off branch are tabled in `doc/combiner_study.md`. That is the point the first
core was drawn at; the present one, sized with the extracted wiring, is in `doc/core_layout.md`.

| quantity | value |
|---|---|
| unit drain power Pu | 63.2 mW |
| gate bias at tt | 0.464 V |
| m1 and m2 a side | 112 fingers of 10 um, 1120 um |
| Cwire a drain, scaled to 1120 um | 500 fF |
| predicted Iq, tt | 51.0 mA |
| unit bypass | 18 units of 50 um, 67.6 pF |
| damping branch | 216 units of 50 um, 812 pF, with 0.56 ohm |

## Rules for parts not written yet

EN edges: RF drive is off from before each EN edge until node X has settled, unless an edge
sequence that is safe under drive is designed and an EN-edge transient holds VDS, VGD and X.

## Hand check

`make check-hand` simulates the schematic at tt with four decks that the tool writes into
`build/sizing/check/`, and holds the results to the predictions in
`build/sizing/pa_core.params.tcl`. Each deck runs in its own folder under `build/check/`, one
ngspice thread each, beside the kit's `.spiceinit` and a `corner.inc` that the checker writes from
the tt corner of `signoff/pa_core.limits.toml`. The decks therefore hold no corner values, and the
control blocks read the ones they need through dummy sources.

| deck | circuit | figures |
|---|---|---|
| op | core, combiner and supply feed, 4 on, no drive | iq_ma |
| tran | 4 on at vdrive, step of a 64th of the period, 24 periods, the last two measured | pout_4on_dbm, de_4on_pct, ripple_ct_mv, settle_db |
| ac | .ac at fcarrier, then a transient at vdrive / 30, each with 4 and 2 on | gain_4on_ac_db, gain_change_db, gain_4on_tran_db, gain_change_tran_db |
| zth | one pa_unit with EN at 0 on one comb_winding, centre tap at vdd, 1 A into the secondary | zth_off_re_ohm, zth_off_im_ohm |

The off unit's gates are held at the tool's tt gate bias. The voltage across the secondary is
then Zth in the sign convention of `combiner::thevenin`. The small-drive transient is held to the
.ac run at one point, to show that the linearised class-AB stage gives the gain a driven stage sees.

| figure | bound |
|---|---|
| Iq | 10 % |
| Pout, 4 on | 1 dB |
| drain efficiency, 4 on | 5 points |
| gain change from 4 to 2 on, magnitude | 0.5 dB |
| \|Zth\| of one off unit | 20 % |
| centre-tap ripple at 2 fcarrier | 30 % |
| small-drive gain (4 on) and gain change against .ac | 0.2 dB |

The check fails on a missing tool output, deck, included file or kit file, on an ngspice error
line or non-zero exit, and on a figure that is missing or not a number.

We ran `make check-hand` on the tree of commit f0aa96d. The last two rows take the .ac figure of
the same deck as the prediction.

| figure | predicted | simulated | error |
|---|---|---|---|
| Iq | 50.95 mA | 54.68 mA | +7.3 % |
| Pout, 4 on | 22.64 dBm | 21.66 dBm | -0.98 dB |
| drain efficiency, 4 on | 30.04 % | 33.21 % | +3.17 points |
| gain change | 0.00 dB | 0.023 dB | +0.02 dB |
| \|Zth_off\| | 12.57 ohm (7.64 + j9.98) | 12.43 ohm (7.73 + j9.73) | -1.1 % |
| centre-tap ripple | 30.77 mV | 26.59 mV | -13.6 % |
| small-drive gain, 4 on, against .ac | 5.081 dB | 5.073 dB | -0.01 dB |
| small-drive gain change against .ac | 0.023 dB | 0.050 dB | +0.03 dB |

The worst figure is the output power, at 0.98 of its bound. The tool takes the drain amplitude to
VDD less the knee, 0.95 V a side, while the schematic's DP1 swings from 0.271 to 1.968 V with a
fundamental of 0.846 V: the waveform is not a sine, and its crest stays lower than its trough is
deep. Over the last two saturated periods the output changes by 0.012 dB.
