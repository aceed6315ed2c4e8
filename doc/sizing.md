# Sizing

The sizing tool (`tclsh sizing/size.tcl`) reads `design/pa_core.tcl` and the technology tables in
`sizing/tech/`, and writes `build/sizing/pa_core.params.tcl` and `build/netlist/pa_unit.spice`.
It never runs the simulator. Each step below is one procedure in `sizing/lib/`, and every chosen
or derived value is written to the parameter file. Steps 5, 6 and 8 and most of 7 and 9 are not
written yet.

## Unit amplifier

**Swing (step 1).** The knee is a design choice, Vknee = knee_fraction VDD, and the swing per side
is Vpk = VDD - Vknee. Step 4 sizes the stack so that its on resistance at the peak current drops
exactly Vknee.

**Unit power (step 2).** One winding pair of coupling k and winding Q on both sides passes at best

    eta_comb = x / (1 + sqrt(1 + x))^2,   x = k^2 Q^2

of the drain power to the load, so each of the N units delivers Pu = Psat / (N eta_comb) at its
drains. With k = 0.7 and Q = 10, eta_comb is 0.752.

**Drain load (step 3).** With 2 Vpk of differential swing across a drain admittance Y that the
tank makes real, Pu = (2 Vpk)^2 G / 2, so G = Pu / (2 Vpk^2).

**Devices (step 4).** The gate sees vgs = Vbias + vdrive cos(theta). Vbias is the gate voltage at
which m1 carries the bias current density jbias with VDS = VDD/2 (its drain sits near half the
supply under the cascode). The drain current per um over one period is read from the lv table at
that VDS, and its Fourier terms give the peak, a0, a1 and a2 per um. The fundamental drain current
is I1 = 2 Vpk G, and the peak current is Ipk = I1 Jpk / a1. W is the larger of

    W_sat  = Ipk / Jpk                                  (carries Ipk in saturation)
    W_knee = Ipk (R1 + R2 / ratio) / Vknee              (stack drops Vknee at Ipk)

where R1 and R2 are the on resistances per um of m1 at Vbias + vdrive and of m2 at VDD - Vknee/2,
read as 0.05 V over the table current at VDS = 0.05 V, and ratio = W2/W1 (`m2_w_ratio`). The
finger count is rounded up to an even number so that both ends of a row are source, and both
finger widths must lie inside the model's range (0.15 to 10 um for sg13_lv_nmos).

**Corner currents.** At each corner the replica holds jbias, so Vbias moves with the corner. The
drain is voltage-limited where the stack could carry more than 2 (VDD - Vknee) G and
current-limited where it can't, so I1 is the lesser of the two, and the DC and second-harmonic
currents follow from I1 by a0/a1 and a2/a1.

## Bypass (step 7, unit part)

Both drain currents of a unit meet at the centre tap, so its 2 fcarrier current is 2 W a2 at the
worst corner. The bypass must hold the ripple to ripple_max with the least MIM value (bcs, 0.9 of
1.5 fF/um2):

    C = 2 W a2 / (2 pi 2 fcarrier ripple_max) / 0.9

and is drawn as whole cap_cmim units of mim_unit_um square.

## Strap currents (step 9, first part)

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

cwire_ff in the design file is what the layout adds to each drain over the schematic pa_stack. We
take it from the .ac difference of the extracted and the schematic unit that `make check-cdrain`
prints (larger drain of each, operating point in `doc/pa_stack.md`), not from the sum of
extracted capacitors that `make cwire` prints. On the same layout the sum is 473.8 fF and the
difference 393.3 fF.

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

`tclsh sizing/size.tcl` on `design/pa_core.tcl` at commit 75409c6 gives the figures below
(design target 21.5 dBm, VDD = 1.2 V, jbias = 8 uA/um, vdrive = 0.6 V, knee at 0.2 VDD).

| quantity | value |
|---|---|
| unit drain power Pu | 46.9 mW |
| differential drain load 1/G | 39.3 ohm |
| gate bias at tt | 0.498 V |
| peak current a side | 107.7 mA |
| W_sat, W_knee | 333 um, 678 um |
| m1 and m2 a side | 136 fingers of 5 um, 680 um |
| predicted Iq, tt | 43.5 mA |
| DC current a drain, tt / ss_hot_low / ff_cold_high | 29.8 / 28.2 / 31.5 mA |
| drain current for the straps (x 1.35) | 42.5 mA |
| unit bypass | 11 units of 50 um, 41.3 pF |
| predicted centre-tap ripple, bcs MIM | 49.6 mV |

The knee, not saturation, sets W. At 0.2 VDD of knee the stack's on resistance (1512 ohm um of m1
width at the peak gate drive) needs twice the width that carries the peak current.

## Rules for parts not written yet

- Combiner template: each primary is split at its centre tap into halves coupled at 0.99, and
  each half carries R1/2 with R1 = wL1/qwind taken from the whole differential primary
  inductance. A resistance of wLh/Q in each half gives a primary Q of 19.9 instead of 10
  (`tests/cases/primary_q_split.sp`, run with ngspice 45 at L1 = 1.3 nH). The template's own test
  measures the primary Q between DP and DN by .ac and expects qwind.
- EN edges: RF drive is off from before each EN edge until node X has settled, unless an edge
  sequence that is safe under drive is designed and an EN-edge transient holds VDS, VGD and X.
- Device stress: the saturated stress run covers 1, 2, 3 and 4 units on and reports the largest
  VDS and VGD over every unit, on and off.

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

We ran `make check-hand` on commit 7fa9f05 with the working tree, which held uncommitted changes to
the tool and the design file besides the check itself. The last two rows take the .ac figure of
the same deck as the prediction.

| figure | predicted | simulated | error |
|---|---|---|---|
| Iq | 49.14 mA | 52.73 mA | +7.3 % |
| Pout, 4 on | 22.05 dBm | 21.60 dBm | -0.46 dB |
| drain efficiency, 4 on | 30.68 % | 35.07 % | +4.40 points |
| gain change | 0.00 dB | 0.008 dB | +0.01 dB |
| \|Zth_off\| | 12.23 ohm (7.80 + j9.42) | 12.07 ohm (7.92 + j9.11) | -1.3 % |
| centre-tap ripple | 47.33 mV | 23.44 mV | -50.5 % |
| small-drive gain, 4 on, against .ac | 5.535 dB | 5.529 dB | -0.01 dB |
| small-drive gain change against .ac | 0.008 dB | 0.031 dB | +0.02 dB |

The check fails on the ripple. The tool's ripple_ct_mv is the bypass design figure, taken at the
largest second-harmonic current of the three corners and the least (bcs) MIM value. Its tt
current and typical MIM would give about 39 mV, and the simulation is still 40 % below that, so
the second-harmonic estimate or the shared supply network needs a look as well. Over the last two
saturated periods the output changes by 0.013 dB.
