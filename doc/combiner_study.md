# Combiner and off-state study

The core meets every binding row of the specification on the schematic at the three CI corners,
and the gain change stays within 1 dB over the spread of the drain MIMs. This note records how
the combiner and the off-state network were chosen and what the benches show. The layout of the
core is not drawn yet, so nothing here is judged after extraction.

## The off state

With the secondaries in series, a unit that is switched off must leave a small series impedance
in the string, or the gain falls by 6 dB from 4 to 2 units on. Each drain therefore carries Cx to
a node X and a switch from X to VSS. In the off state the switch shorts X, so the drain sees Cx,
and the primary loop of the off unit is close to shorted. In the on state the switch is off, and
Cx in series with the capacitance at X (the switch's own off capacitance and a small shunt MIM)
adds to the drain tank.

The switch must hold the on-state swing at X. Both candidates were characterised into the
technology tables (`make tech`, tt, per um of width):

| switch | L | Ron (DC) | Re Z on at 2.4 GHz | Coff | off conductance | Q of Coff | Ron Coff |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos, drain at 1.2 V | 0.45 um | 4863 ohm um | 4514 ohm um | 0.226 fF/um | 0.757 uS/um | 4.5 | 1.0 ps |
| sg13_lv_nmos, drain at 0.6 V | 0.13 um | 648 ohm um | 621 ohm um | 0.549 fF/um | 0.0031 uS/um | 2700 | 0.34 ps |

The thick-oxide switch loses its off capacitance's energy on every on drain, and its model's gate
and bulk resistances do not scale with the finger count, so its figures hold near the
characterised 7900 um only. With it in the design file (`switch_device sg13_hv_nmos`, every other
key as committed), `tclsh sizing/size.tcl` stops: no drain network holds the worst gain change over
the Con spread within 0.5 dB (0.52 dB past it, with the switch at its largest 5000 um). We draw
the thin-oxide switch. Its drain X is biased at 0.5 V from EN through a divider and a 20 kohm
rppd, so X swings about the middle of the range that keeps the switch's drain-gate voltage below
1.5 V and its reverse conduction small.

## Design space

The sizing tool solves the string for every candidate (`sizing/lib/string_solve.tcl`, equations in
`doc/sizing.md`). It runs a log-spaced grid and then an evolution from a fixed seed over

| variable | range |
|---|---|
| L1, differential primary | 0.3 to 6 nH (grid 0.6 to 3 nH) |
| L2, secondary | 0.5 to 10 nH (grid 1 to 6 nH) |
| Cx, a side | 1 to 80 pF (grid 5 to 40 pF) |
| switch width, a side | 100 um to sw_w_max_um (5000 um) |
| Ct, a side | ct_min_pf (0.1 pF) to 10 pF |

The shunt at X is what the X swing rule (Cx over the whole capacitance at X at most 0.8) leaves
over the switch's off capacitance. Cser is not a variable: it is the root of
abs(Zloop,4on) = 2 abs(Zloop,2on) with the lower string voltage, so the nominal gain change is
zero. The tool keeps the candidate with the highest 4-on drain-to-load efficiency that holds every
bound of the design file: worst gain change 0.5 dB over Con x 0.88 and x 1.12, 4-on power factor
0.85, drain load within 8 % of what the power target asks for, off-drain swing 0.19 V (judged at
a full VDD swing of the on drains), string voltage 12 V, branch Q 3 and a 2-on efficiency ratio
of the string of 0.8. Steps 2 to 6 run as one fixed point with the device width.

## Chosen point

`tclsh sizing/size.tcl` at commit f0aa96d (single-ended values a side unless marked):

| quantity | value |
|---|---|
| m1 and m2 | 112 fingers of 10 um, 1120 um, L 0.13 um |
| gate bias at tt, replica | 0.464 V, 20 um (2 fingers) at 100 uA |
| L1 (differential) and L2 | 1.098 nH, 2.295 nH |
| Cser, whole string | 0.527 pF (4 x 2.11 pF beside the secondaries, 50 kohm bleeds) |
| Ct | 0.11 pF, 1 MIM |
| Cx | 23.07 pF, 7 MIMs |
| shunt at X | 2.98 pF, 1 MIM |
| switch | 4980 um, 498 fingers of 10 um, Ron 0.125 ohm, Coff 2.79 pF |
| branch Q (off state) | 23.0 |
| Con (device, wiring, Ct, Cx branch) | 6.23 pF |
| 4-on drain load, differential | 23.7 ohm, power factor 0.86 |
| string efficiency at 4 on | 0.703 |
| string voltage at Psat (model) | 10.9 V in all, 2.7 V a capacitor |
| predicted gain change, Con x 0.88 / x 1.12 (all drain capacitance) | 0.50 / 0.20 dB |
| unit bypass, damping branch | 67.6 pF a unit; 812 pF with 0.56 ohm |

## Bench figures on the schematic

Every figure below comes from `signoff sim signoff/pa_core.toml BENCH --schematic` (all three
corners in one run) on the netlists of commit f0aa96d. Units go off from unit 4, so with 2 on the
off units are 3 and 4.

| row | limit | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|---|
| psat_4on (dBm) | at least 20 | 21.66 | 20.31 | 22.62 |
| de_4on (%) | at least 25 | 33.21 | 29.19 | 35.81 |
| de_ratio_2on | at least 0.8 | 1.015 | 1.128 | 0.943 |
| gain_change (dB) | at most 1 | 0.023 | 0.176 | 0.299 |
| iq (mA), 30 mismatch samples at tt | at most 100 | 51.5 to 62.1 | | |
| vds_peak (V), stretch | at most 1.5 | 1.206 | 1.093 | 1.298 |

| figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| pout_2on_dbm | 17.08 | 16.47 | 17.54 |
| de_2on_pct | 33.71 | 32.92 | 33.79 |
| pout_3on_dbm, pout_1on_dbm | 20.19, 11.06 | 19.28, 10.62 | 20.88, 11.33 |
| gain_4on_db | 5.08 | 3.93 | 6.17 |
| vds_peak_off_v, vgd_peak_off_v (goal 1.5 V) | 1.390, 1.386 | 1.296, 1.290 | 1.495, 1.493 |
| vmim_peak_v, largest of the four states (goal 15 V) | 2.43 | 2.28 | 2.69 |
| ripple_ct_mv | 26.6 | 23.3 | 28.4 |
| switch current of an on unit, peak | 0.11 mA | 0.01 mA | 0.20 mA |
| settle_db, largest of the four states | 0.018 | 0.018 | 0.039 |

The two-tone stretch row (im3_6db, at most -30 dBc, tt only) gives -22.6 dBc in the CI run of
`signoff run signoff/pa_core.toml` on commit f0aa96d. Its bench drives each tone at vdrive / 4, 6 dB
under the saturating drive in peak envelope, where the two tones together come out at 10.5 dBm,
11 dB under psat_4on rather than the 6 dB of output back-off the row names.

The gain change over the Con spread was run on netlists whose drain MIMs (Ct, Cx and the shunt)
the tool scaled in area (`tclsh sizing/size.tcl -out build/study/mim_F -mim-scale F`, then
`signoff sim signoff/pa_core.toml gain --corner tt --schematic -D netlist=build/study/mim_F/netlist`):

| drain MIMs | gain change at tt | tool, MIMs alone scaled | tool, all drain capacitance scaled |
|---|---|---|---|
| x 0.88 | 0.365 dB | 0.12 dB | 0.50 dB |
| x 1.12 | 0.197 dB | 0.05 dB | 0.20 dB |

The device and wiring capacitance are not scaled on the schematic, which is why the bench sits
between the tool's two figures.

## Stress over every state

The psat bench also reports the largest drain-source and drain-gate voltage of m1 and m2 in every
unit (first and last finger of each side), and of the switch, in each of the four states. The
largest of the four states:

| figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| vds_peak_all_v (on m2 at 1 on) | 1.702 | 1.616 | 1.795 |
| vgd_peak_all_v (off m2 at 3 on) | 1.453 | 1.335 | 1.584 |
| vsw_peak_v (switch of an on unit at 1 on) | 1.664 | 1.527 | 1.781 |

These break 1.5 V at back-off. An on unit that keeps its full swing into twice the load swings
its drain to 2.6 V at 1 on, so its cascode holds 1.8 V, and the switch at X sees the same swing
through Cx. With 3 on, the load current and so the off drains' swing are larger than with 2 on.
This is case R3 of the design review, and it stays open in `signoff/pending`.

## Attempts

Each attempt changed the design file and was run with the same benches on the schematic.

| attempt | design change | what the benches showed |
|---|---|---|
| 1 | W 790 um of 5 um fingers, 21.5 dBm target, jbias 8 uA/um, switch up to 30000 um | psat_4on 20.20 dBm at ss_hot_low, vgd_peak_off_v 1.56 V at ff_cold_high |
| 2 | 10 um fingers, 22.3 dBm target, off swing 0.2 V | psat_4on 20.93 dBm at ss_hot_low; iq up to 93 mA, because the replica of 10 um at 100 uA set 10 uA/um |
| 3 | jbias 5 uA/um with a replica of two whole m1 fingers, switch up to 4000 um | iq 50 to 58 mA; vgd_peak_off_v 1.514 V at ff_cold_high |
| 4 | 22.5 dBm target, off swing 0.185 V, switch up to 5000 um (commit 3525799) | every row met, psat_4on 20.47 dBm and vgd_peak_off_v 1.495 V at the corners that bind |
| 5 | the stack's conductance at the design bias and the shunt MIM's resistance in the model, drain load within 8 %, off swing 0.19 V (committed) | every row and both stress goals met, tables above |

Attempts 1 to 3 ran on the working tree on top of commit 7fa9f05 and attempt 4 on commit 3525799,
each with `signoff sim` of psat, gain and quiescent. After attempt 4 the model's drain admittance
was held to a differential .ac of the unit (`tests/combiner.test`, combiner-3.1), and with the
corrections the search no longer found a point at 0.185 V and 5 % of drain load. Between attempts 2 and 3, two quiescent runs at W = 1020 um gave 84.5 mA with a
replica of two 6.25 um fingers and 73.0 mA with one finger of 12 um, although the first set 4 %
less current per um: the current density at a given bias moves with the finger width. The tool now
builds the replica from whole m1 fingers and stops when IBIAS can't fill them.

## Open

- The layout of the core is not drawn, so no row is judged after extraction yet, and the 0.31 dB
  of psat_4on margin at ss_hot_low must carry the drain wiring's resistance.
- Stress over every state (R3) exceeds 1.5 V at 1 and 3 units on, as tabled above.
- The tool's 2-on drain efficiency of step 9 is far from the benches (18.0 % at tt against 33.7 %
  on the schematic), because the stack's knee in the table model passes too much current when the
  drain sits near its trough. The hand check holds the 4-on figures only.
- The search of step 5 is a seeded random one and sits close to its bounds, so a small change of
  the model can move it to a different point or make it miss a bound (attempt 5).
- The two-tone bench does not search its drive for 6 dB of output back-off yet.
- The damping branch takes 216 MIM units of 50 um (0.54 mm2) at three times the bypass; its size
  and the MIM area budget are for the layout to settle.
