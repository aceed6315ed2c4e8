# pa_unit and pa_core layout

The unit and the core are tiled by `layout/pa_unit.tcl` and `layout/pa_core.tcl` from the tool's parameter file, so a change of size reaches the layout through `make build` with no hand edit. Both read the terminal boxes that the level below writes (`build/layout/pa_stack.terminals.tcl`, `build/layout/pa_unit.terminals.tcl`). The unit is 333.6 x 444.4 um and the core 1503.5 x 635.6 um (LEF sizes of `make build` at commit e46cd47).

## Unit

pa_stack sits at the origin, with its drain straps at the top edge and a Metal5 VSS band under its source strap. Around it:

- **Bypass.** The cap_cmim plates of the centre-tap bypass stand in the fewest rows that fit under the stack, filled evenly (15 plates of 33.8 um in three rows of five). Top plates carry VDD on TopMetal1 and bottom plates VSS on Metal5, stacked down to Metal1: below Metal5 each level is two strips 0.6 um apart, since Metal1 to Metal4 wider than 30 um need slits (Slt.c), joined at each strip's centre by a 2 um square of cuts. The strips carry only their own charge. With whole via arrays under every plate (commit 3294e83) signoff's drc took 522 s and pex 283 s in CI, beside a `make rc-study` whose rc extraction ran past 28 minutes against 14 before; with the squares of cuts `signoff run --only drc,lvs,pex` on the working tree of the commit that drew them took 164 s for drc and 124 s for lvs and pex. Each plate keeps its own metal, joined to its neighbours by bridges as wide as the plate across 3 um gaps, and the first row's bottom plates climb to the stack's Metal5 band.
- **Off-state grids.** One grid a side over its drain strap, two columns wide. Row 0 holds Ct (outer column) and Csh (inner column), the rows above hold the Cx units. The Cx top plates are one TopMetal1 sheet with the drain strap, their bottom plates one Metal5 sheet (X), each plate stacked down to Metal3 in two strips in the same way. Csh's top plate reaches the X sheet over the wider gap above it, through TopVia1 outside both MIMs. Plates join only across the gaps between neighbouring units. The drain strap reaches the first Cx row through two TopMetal1 columns 1.64 um apart, each under 30 um (Slt.c).
- **Switches.** Both switches stand on the unit's axis, back to back, in rows of at most 170 fingers, turned so that the two VSS buses face a p+ tap strip between them. The off unit's primary current closes from one X sheet to the other through a few um of wiring. Each drain sheet joins every inner Cx plate through a 12 um Metal5 tab, since a link along the whole column would make plate and sheet one Metal5 plate wider than 35 um.
- **INP crossing.** INP reaches pa_stack's gate bus from the unit's left edge on Metal2 to Metal5, 8 um tall, above the CG column; INN reaches it on Metal2 at the right edge.
- **Driver and X bias.** The two inverters, in their own ring, and the divider sit left of the P grid. EN comes down from the unit's top edge on Metal4. ENB rises to the switch gates along the top, CG drops on Metal3 to its bus. Its decoupling, NMOS tiles left of pa_stack under the INP crossing, joins the CG bus through a 12 um TopMetal1 link and pa_stack's ring through a Metal5 tie. The feed to XN crosses the unit on Metal4.
- **VDD.** A TopMetal2 strap lands through TopVia2 on a 12 um TopMetal1 pad left of the lowest bypass row and runs round the CG tiles to the driver. It carries the unit's VDD port.

No metal plate of the core is wider than 35 um and no MIM wider than 33.8 um, which `make check-plates` (`layout/plate_width.py`) measures on the built GDS, because the kit's density deck flags only plates with too few slits and a MIM takes none (design review H5).

Every ring (the unit's, the switches', the driver's) joins pa_stack's ring in Metal1, since the substrate is no VSS wire for LVS.

## Core

The four units stand side by side, 30 um apart. Each gap carries two risers 10 um wide, each of TopMetal1 and TopMetal2 on a 20 um post from Metal2: the INN of the unit on its left and the INP of the unit on its right, up to the input buses above the units. The buses are 24 um each: INP on TopMetal1 with TopMetal2 between the INN risers, which cross it on TopMetal2 alone, and INN above it on TopMetal2 with TopMetal1 beside the INP stub. Both are fed from the gap between units 2 and 3: INP through a 30 um TopMetal1 stub over unit 3's riser, up through the INN bus to the top edge, and INN on its own TopMetal2 over unit 2's riser. The bias replica, in its own ring, and the two 5 kohm feeds sit left of unit 1 under the buses. From the feeds to the last riser a VSS shield of Metal1 and Metal2 lies under each bus, in two strips under 30 um (Slt.c) joined by Metal1 links, and joined to the core's ring.

The damping array of NMOS capacitor tiles lies under the units, with its rppd bars along its top edge below the gap between units 2 and 3. The bars' DMP ends reach the tiles' Metal5 sheet; their VSS heads join a Metal1 to Metal5 strap and a TopMetal2 spine up that gap to two TopMetal2 VSS buses, which run under the units and tap each unit's VSS strap six times across its bypass plates, with taps 20 um wide. TopMetal1 bridges, 25 um wide, rise from the damping tiles' gate sheet into the first, middle and last plate of each unit's lowest bypass row, but none near the spine, so the gate sheet carries VDD between the units. Since the tiles carry Metal1, only units 1 and 4 have a Metal1 jumper from their ring to the core's, outside the array; the rings of units 2 and 3 reach VSS through their stacks.

| port | layer | place |
|---|---|---|
| INP | TopMetal1 | top edge, the stub between units 2 and 3 |
| INN | TopMetal2 | top edge, beside INP |
| IBIAS | Metal2 | left edge, above the replica |
| EN1 .. EN4 | Metal4 | top edge, over each unit's driver |
| DP1, DN1 .. DP4, DN4 | TopMetal2 | each unit's drain straps |
| VDD | TopMetal1 | bridge nearest the core's middle |
| VSS | TopMetal2 | damping spine |

## Fill

pa_core is the finished tile, so `make build` fills it and signoff runs its drc with the density rules (`density = true`). `layout/fill.py` runs the kit's own filler macros (`sg13g2_filler_ActGatP`, `_Metal` and `_TopMetal` under the kit's `libs.tech/klayout`) on the written GDS. They fill only inside EdgeSeal, which a tile has none of, so a frame of it stands around the core for the run and is taken out again. `layout/pa_core.tcl` writes the keep-out boxes to `build/layout/pa_core.keepout.txt`, which go in as the kit's nofill layers for the run.

Magic extracts no capacitance to floating fill: a net over fill loses the capacitance under it and gains none to the fill. On the core of commit cd767b0, filled everywhere but at the stacks, switches, drain columns and risers, DP1 lost 184 fF of wiring, XP 242 fF and INP 175 fF, and vds_peak_off rose to 1.5007 V at ff_cold_high, past its goal. So no fill lies under or beside a net whose capacitance the benches need, and drawn metal on that net or on VSS gives the density there:

| keep-out | layers | reason |
|---|---|---|
| whole core | Metal5, TopMetal1 | the MIM plates and drain straps; both layers hold their density without fill |
| each stack | Activ, GatPoly, Metal1 to Metal4, TopMetal2 | drains and gate buses |
| each switch block, with the ENB channel above it | the same | X sheets and switch gates |
| each off-state grid with its drain columns, 3.6 um round | the same | drain columns and X sheets |
| each INP crossing, left of the stack | the same | INP on Metal2 to Metal4 |
| gaps between the units | the same | INP and INN risers |
| bus band | Metal1 to Metal4, TopMetal2 | INP and INN buses; the shield screens them from Activ and GatPoly fill |

| drawn metal for density | layers | net |
|---|---|---|
| bypass bottom plates | Metal1 to Metal4 under each plate | VSS |
| Cx bottom plates | Metal3, Metal4 under each plate | X |
| bus shield | Metal1, Metal2 under both buses | VSS |

The kit's density deck, run by hand on the filled GDS of `make build` (working tree of this change, the GDS that the closing run of the change signs off), gives:

| layer | density | rule |
|---|---|---|
| Activ | 36.12 % | 35 to 55 % |
| GatPoly | 23.30 % | at least 15 % |
| Metal1 | 37.84 % | 35 to 60 % |
| Metal2 | 37.82 % | 35 to 60 % |
| Metal3 | 43.13 % | 35 to 60 % |
| Metal4 | 42.53 % | 35 to 60 % |
| Metal5 | 40.06 % | 35 to 60 % |
| TopMetal1 | 40.50 % | 25 to 70 % |
| TopMetal2 | 32.46 % | 25 to 70 % |

and no local window or slit rule fails.

The fill's cost, extracted with capacitance (`signoff extract`, same GDS): wiring from `sizing/cwire.tcl`, port capacitance at 2.4 GHz from `sizing/core_cac.tcl` (.ac, unit 1 on, every other port AC-grounded). The core without plates, shield or fill is that of commit 4545fb4:

| figure | 4545fb4, no fill | plates, shield, fill |
|---|---|---|
| wiring on DP1 | 777.1 fF | 778.2 fF |
| wiring on XP of unit 1 | 1447.9 fF | 1578.0 fF |
| wiring on INP | 811.3 fF | 840.0 fF |
| wiring on INN | 666.3 fF | 654.5 fF |
| wiring on CG of unit 1 | 706.1 fF | 704.7 fF |
| DP1 by .ac | 5254.1 fF | 5337.5 fF |
| INP by .ac | 6642.4 fF | 6671.1 fF |
| capacitors, devices, nets | 3835, 7498, 966 | 3835, 7498, 966 |

The tool's Cwire for this design is 607.3 fF a drain, against 778.2 fF drawn. The .ac difference on INP, 28.6 fF, equals the wiring sums' 28.7 fF. On DP1 the .ac adds 83.4 fF against 1.1 fF of wiring on DP1 itself: with the switch off, DP1 also sees XP's added wiring through Cx. The fill adds no net, since Magic drops the floating shapes.

The Cx plates' Metal3 and Metal4 give XP 130.1 fF more wiring. By hand, with the kit's Magic values: Metal3 takes 11.994 aF/um2 to substrate where Metal5 took 7.136, over 12 plates of two 16.59 x 33.78 um strips, 65.3 fF; round each plate's outline Metal3 and Metal4 add 31.352 and 29.083 aF/um of fringe over 1621 um, less the 27.527 aF/um of Metal5's edge that they shade, 53.4 fF, with the strips' facing edges 0.6 um apart taken as shading each other. That is 118.7 fF against 130.1 fF extracted. The shield gives INP its 28.7 fF: TopMetal1 over Metal2 takes 9.214 aF/um2 where it took 5.649 to substrate, over the 8 um bus for about 1430 um, 40.8 fF by hand before the shading of the bus's fringe.

## Build steps and traps

- Magic writes rppd without EXTBlock, so `layout/extblock.py` adds it to each GDS that holds a resistor.
- signoff names an extracted net only from texts in the top cell. `layout/pa_core.tcl` writes the probed nets (CG, XP, XN, ENB, XB, DMP and the first and last stack junction of each side) to `build/layout/pa_core.labels.txt`, and `layout/labels.py` writes them into the GDS as texts on their drawing layers, because Magic writes no text on diffusion.
- Magic's hierarchical output processing took minutes on the core and is off for the unit and the core. The top cells only add metal and cuts of nets that their subcells already carry, and drc and lvs pass on the GDS written that way.
- The LEF is written with `-hide`, which covers the core in one obstruction a layer.
- The taps of each NMOS capacitor tile join a Metal1 strap along its left side, which the tiler runs down to the ring. With taps that met only through the substrate, signoff's lvs took 1028 s instead of 156 s, since every such tap is a net of its own that it traces through the whole layout.

## Sign-off

Each level has its own configuration, and `make` runs both. `signoff/pa_unit.toml` judges pa_stack and pa_unit (drc, lvs, pex, lef and the unit bench). `signoff/pa_core.toml` judges the core alone, so its drc counts only the core's MIM against MIM.gR, and its lvs reads the subcircuits of pa_unit and pa_stack from the schematic files that it lists and matches them device by device.

The core's verdict can read SIGNOFF PASS while the core is judged with capacitance only. With the wiring's resistance extracted, psat_4on and de_4on miss at ss_hot_low (Wire resistance, below), and they stand in `signoff/pending` as plan rows, not as rows of the core's configuration. Until those rows go, a PASS of the core does not cover its wiring resistance.

signoff runs no analog configuration without a binding row, so the leaves carry a bench of their own. `benches/unit.sp` drives the drains of the extracted unit differentially at the carrier, with the gates at the voltage of a copy of the core's bias replica, and gives each drain's admittance with the unit on and off. Its row con_ratio holds the on-state capacitance within the Con spread over which the tool holds the gain change (x 0.88 to x 1.12). `.ci/run` on a clean clone of commit 87ddf60:

| figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|
| con_ratio (0.88 to 1.12) | 1.033 | 1.064 | 1.000 |
| on-state capacitance a drain | 5.724 pF | 5.895 pF | 5.542 pF |
| on-state conductance a drain | 0.706 mS | 0.748 mS | 0.578 mS |
| off-state series capacitance a drain | 20.70 pF | 22.64 pF | 18.76 pF |
| off-state series resistance a drain | 0.098 ohm | 0.123 ohm | 0.083 ohm |

The tool's Con is 5.540 pF. On the wired schematic at tt the bench gives 5.529 pF and 0.911 mS, so the extracted unit adds 0.19 pF a drain over the tool's Cwire and has 23 % less on-state conductance than the wired schematic, which is not explained yet.

## Design point and results

The first drawn core, tiled at commit f0aa96d's point, met every binding row but two after extraction: at ss_hot_low psat_4on gave 19.86 dBm and de_4on 24.6 %. Its drains carried more wiring than the tool's Cwire (1377.5 fF against 500 fF), most of it through the switch's drain sheet at X, so the tool now takes the wiring at the drain and at X apart (`cwire_ff`, `xwire_ff` in `design/pa_core.tcl`) and shrinks Csh by the wiring at X. The core of commit dee9339 (NMOS bypass, eight Cx units of 47.1 um a side) held every binding row, but its MIM plates were wider than 35 um (design review H5) and its centre tap had no cap_cmim.

The present core draws the tool's design of `doc/sizing.md`: 108 fingers of 10 um a side, L1 1.26 nH, Ct of 9.2 um, twelve Cx units of 32.58 um and Csh of 16.1 um a side, a 5520 um switch in four rows of 138 fingers, 15 bypass plates of 33.8 um a unit and 36 damping tiles with 42 bars. It extracts to 7498 devices with capacitance, against 9117 for the core of dee9339, since the 1280 NMOS bypass fingers are gone.

The core of commit e46cd47, with its wide gate path, gives other figures, in Wire resistance below. Figures of `.ci/run` on a clean clone of commit 3294e83, the filled core extracted with capacitance, which those of e9fc12b and 87ddf60 repeat value for value (4ff5ef9, before the fill, in brackets where they differ):

| row | tt | ss_hot_low | ff_cold_high | limit |
|---|---|---|---|---|
| psat_4on | 21.66 (21.69) dBm | 20.46 (20.51) dBm | 22.54 (22.56) dBm | at least 20 dBm |
| de_4on | 34.6 (35.0) % | 31.4 (31.8) % | 36.6 (37.0) % | at least 25 % |
| de_ratio_2on | 0.97 | 1.05 | 0.91 | at least 0.8 |
| gain_change | 0.23 (0.25) dB | 0.14 (0.17) dB | 0.31 (0.30) dB | at most 1 dB |
| vds_peak_off (goal) | 1.393 V | 1.311 (1.308) V | 1.496 V | at most 1.5 V |
| vgd_peak_off (goal) | 1.387 (1.388) V | 1.291 (1.292) V | 1.491 (1.492) V | at most 1.5 V |
| vmim_peak (goal) | 2.41 (2.42) V | 2.19 V | 2.66 (2.67) V | at most 15 V |

In both runs iq over the 30 mismatch samples at tt lies between 49.9 and 58.9 mA (at most 100 mA), and the two-tone IM3 at tt is -22.0 dBc at the bench's drive, which lies 11 dB under psat_4on, not 6 dB (stretch row). The stress of every state is in Stress in every state, below.

## Stress in every state

The psat bench (4 and 2 on) and the stress bench (3 and 1 on) measure every state in one loop of
their control blocks. Each state gives the largest drain-to-source and drain-to-gate voltage of m1
and m2 over every unit, on and off, and of every switch. Stretch rows report them, and goals bound
each at 1.5 V. At the saturating drive, `.ci/run` on a clean clone of commit 3120309 (the benches
before the loop, which print the same figures) gives:

| state | figure | tt | ss_hot_low | ff_cold_high |
|---|---|---|---|---|
| 4 on | drain to source, drain to gate, switch | 1.223, 0.844, 1.160 V | 1.120, 0.735, 1.052 V | 1.311, 0.931, 1.248 V |
| 3 on | drain to source, drain to gate, switch | 1.465, 1.455, 1.341 V | 1.367, 1.339, 1.214 V | 1.592, 1.584, 1.437 V |
| 2 on | drain to source, drain to gate, switch | 1.561, 1.384, 1.523 V | 1.476, 1.289, 1.400 V | 1.646, 1.489, 1.612 V |
| 1 on | drain to source, drain to gate, switch | 1.682, 1.298, 1.665 V | 1.606, 1.222, 1.554 V | 1.765, 1.379, 1.748 V |

With 3 on the off cascode sets both its figures, VDD and the off swing against a gate at VSS. With
2 and 1 on the on units' cascodes set the drain-to-source figure, since each on unit sees a larger
load. ff_cold_high is the worst corner in every state, as the tool predicts (`doc/sizing.md`,
Predictions). The tool has no design whose off swing holds 3 on at ff_cold_high: its NMOS-Cx
design predicts 0.244 V there (1.504 V drain to gate) at 23.5 % de_4on at tt, under the
specification's 25 %.

So the drive is limited in the states with fewer units on. `make drive-limits` runs both benches at
ff_cold_high at drives from 0.2 to 0.55 V. The runs below were made by two calls of the same
`signoff sim` commands on the working tree of commit 3120309 (0.4 to 0.55 V, then 0.2 to 0.4 V):

| vdrive | 3 on | 2 on | 1 on |
|---|---|---|---|
| 0.20 V | 1.376, 1.366, 0.821 V | not run | 1.336, 1.336, 1.214 V |
| 0.25 V | 1.413, 1.402, 0.922 V | not run | 1.482, 1.353, 1.382 V |
| 0.30 V | 1.450, 1.440, 1.024 V | 1.429, 1.424, 1.243 V | 1.581, 1.361, 1.515 V |
| 0.35 V | 1.487, 1.477, 1.122 V | 1.452, 1.447, 1.360 V | 1.635, 1.366, 1.591 V |
| 0.40 V | 1.521, 1.512, 1.212 V | 1.517, 1.462, 1.456 V | 1.675, 1.370, 1.641 V |
| 0.45 V | 1.549, 1.540, 1.291 V | 1.566, 1.471, 1.517 V | 1.703, 1.373, 1.678 V |
| 0.50 V | 1.568, 1.560, 1.357 V | 1.600, 1.478, 1.559 V | 1.728, 1.375, 1.706 V |
| 0.55 V | not run | 1.624, 1.484, 1.590 V | not run |

Each cell gives drain to source, drain to gate and switch. The largest drive that holds all three
under 1.5 V is 0.35 V with 3 and 2 on and 0.25 V with 1 on, which the port table of `README.md`
states. With 1 on the unit saturates early (9.6 dBm at 0.3 V, 10.5 dBm at 0.5 V), so its drain
swings near its largest at any useful drive.

## EN edges

`make en-edges` steps EN one unit at a time under the saturating drive, 4 on to 1 and back, with
160 periods after each edge (`benches/study/en_edge.sp`, 984 periods), on the schematic at tt and
ff_cold_high. It is not in CI: a corner takes about 40 minutes on the schematic. The figures
below come from the same deck with a waveform write added, on the working tree of commit 3120309.

A unit's EN drives the two switch gates (ENB) through the first inverter of its chain, and ENB
drives the 10 pF decoupling of the cascode gate (CG) through the second. Neither follows EN fast.
Times from the EN edge with no drive, read from the waveforms of uncommitted copies of the deck:

| corner | EN falls: ENB 90 % | CG 10 % | EN rises: ENB 10 % | CG 90 % |
|---|---|---|---|---|
| tt | 32.2 ns | 48.2 ns | 22.5 ns | 46.5 ns |
| ff_cold_high | 23.7 ns | 35.7 ns | 18.5 ns | 35.7 ns |

So a unit takes about 115 periods at tt (85 at ff_cold_high) to go off or on. The largest drain to
source, drain to gate and switch voltage of every device in each window, from its edge to the next:

| edge | tt | ff_cold_high |
|---|---|---|
| 4 to 3 | 1.489, 1.484, 1.567 V | 1.624, 1.619, 1.671 V |
| 3 to 2 | 1.620, 1.484, 1.737 V | 1.706, 1.619, 1.843 V |
| 2 to 1 | 1.728, 1.403, 1.872 V | 1.820, 1.511, 1.985 V |
| 1 to 2 | 1.795, 1.491, 1.877 V | 1.938, 1.529, 1.988 V |
| 2 to 3 | 2.127, 1.902, 1.788 V | 2.175, 1.946, 1.887 V |
| 3 to 4 | 2.384, 2.191, 2.060 V | 2.456, 2.257, 2.153 V |

On a falling edge ENB leads CG, so the switch conducts before the cascode turns off, and the
remaining units only reach the stress of their new state. A rising edge is the hazard. ENB falls
first and releases the drains while CG is still near VSS, so the rising unit's cascode sees the
whole swing with its gate low. The peak comes 44 to 58 periods after the 2-to-3 and 3-to-4 edges.
The supply stays within 1.209 V at tt and 1.269 V at ff_cold_high, and X within -0.357 V.

When EN rises under drive (EN4 with 3 on, at tt, an uncommitted copy of the deck run for 1216
periods at a 32nd of the period, its waveforms read from the raw file), X of the rising unit
is pumped within about 65 periods to a mean of 0.95 V, because the switch clamps its low side. It
then decays towards its 0.51 V bias with a time constant of 0.80 us (1925 periods) and needs about
3 us to come within 10 mV. While it is high, the switch sees more than 1.5 V (1.66 V once CG has
settled). With no drive, X recharges with a time constant of 0.88 us at tt and 0.72 us at
ff_cold_high. When EN falls, the switch pulls X to VSS within about 30 periods.

So EN must not change under drive. The port table of `README.md` asks the drive off from before
each EN edge until X has recharged to its bias. With the drive off X is not pumped but starts from
VSS, so the 3 us of the pumped case does not carry over. By the no-drive time constant at tt, X is
still about 17 mV under its bias 3 us after the edge (hand figure). No wait in microseconds is
given, because no run with the drive off has measured one at tt, ss_hot_low and ff_cold_high. No
bench runs the sequence yet, because the wait alone is over 7200 periods. A driver that holds ENB
high until CG has risen (ENB from a NAND of EN and CG, with CG buffered from EN) would order the
rising edge as the falling one is ordered, and is not drawn yet.

## Settling

The psat bench runs 24 periods of the carrier and measures the last two. Its supply current rings
at about an eighth of the carrier after the drive starts, decaying by about 0.4 each cycle of the
ring. On the schematic at tt with 4 on, run for 32 periods (`make settle`, `benches/study/settle.sp`,
which prints the mean supply current of each period), the mean over a period comes to:

| start of the supply feed | period 14 | period 15 | change | period 22 | period 23 | change | period 31 |
|---|---|---|---|---|---|---|---|
| from the DC point | 318.2 mA | 316.9 mA | 0.39 % | 323.5 mA | 323.4 mA | 0.01 % | 324.6 mA |
| preloaded by the tool's rise (392 mA), handed over in one period | 323.1 mA | 328.9 mA | 1.79 % | 324.7 mA | 325.6 mA | 0.28 % | 325.2 mA |
| preloaded by 0.4 of it, in one period | 320.1 mA | 321.7 mA | 0.50 % | 324.0 mA | 324.3 mA | 0.09 % | 324.9 mA |
| preloaded by the tool's rise, handed over in four periods | 303.6 mA | 312.4 mA | 2.90 % | 321.3 mA | 323.1 mA | 0.56 % | 324.8 mA |

The three preloaded rows come from copies of that deck with a current source `ipre` from VDD to
VSS at the tool's rise of the supply current (or 0.4 of it), falling to zero over one or four
periods; those copies are not committed. A bench source that carries the tool's rise of the supply current through the DC point, so that
the feed starts near its loaded current, does not shorten the ring: its first swing changes sign
but keeps its size, so the ring is not the feed's step alone but the core's own current building
up with the combiner. The benches keep the DC point as their initial condition, and the run is
longer. With 16 periods the change over the last two reached 0.92 % at tt on the core extracted
with capacitance (working tree of commit e46cd47 before its risers' posts grew, `signoff sim` at
tt and ss_hot_low), past the 0.5 % that the goal on isup_change holds. settle_db there was at most
0.033 dB. The stress bench keeps 16 periods; its settle_db is held at 0.05 dB by its own goal.

## Wire resistance

CI judges the core with capacitance only, because its rc extraction and transients do not fit the 60 minute budget (design review H3). `make rc-study` extracts the core with wire resistance once and runs every bench but the two-tone one at the three CI corners on it; `make rc-nets` then runs the psat bench at tt on that netlist with the pieces of one group of nets joined to their ports, and the gate path's input-impedance deck (`benches/study/gate_z.sp`).

`make rc-study` on commit e46cd47 (psat of 24 periods, stress of 16), beside the clean-clone `.ci/run` of the same commit. The c figures are that CI run's spec check; the run then failed on the settle_stress goal (0.060 dB at ff_cold_high with 16 periods), which commit 287255b mends with 24, and was stopped during its faults:

| row | tt, c | tt, rc | ss_hot_low, c | ss_hot_low, rc | ff_cold_high, c | ff_cold_high, rc | limit |
|---|---|---|---|---|---|---|---|
| psat_4on | 21.43 dBm | 20.47 dBm | 20.20 dBm | 19.22 dBm | 22.32 dBm | 21.40 dBm | at least 20 dBm |
| de_4on | 33.2 % | 28.7 % | 29.9 % | 25.8 % | 35.3 % | 30.7 % | at least 25 % |
| de_ratio_2on | 0.98 | 0.94 | 1.07 | 1.03 | 0.92 | 0.86 | at least 0.8 |
| gain_change | 0.23 dB | 0.81 dB | 0.14 dB | 0.76 dB | 0.31 dB | 0.90 dB | at most 1 dB |

iq over the 30 mismatch samples at tt lies between 49.8 and 56.8 mA with rc (at most 100 mA). The rc extraction took 996 s and holds 7498 devices, the tool's count, with about 144500 resistors (16.8 minutes and 144503 resistors on the working tree before the riser posts grew, where the core of e9fc12b took 30.5 minutes and 236943 resistors). The psat run at tt passed its 40 minutes beside CI before its 2-on half, so the whole deck was run again with ngspice alone in a study folder (`build/study/rc_nets_full`); `sizing/rc_config.tcl` now gives the rc study patience = 3.

So with its wiring the core misses psat_4on at ss_hot_low, and the budgets of design review H4: 20.5 dBm and 27 % at ss_hot_low, and at most 0.3 dB and 1.5 points from c to rc at tt, where the core loses 0.96 dB and 4.4 points. The gain change with rc rises to 0.90 dB, inside its 1 dB. Each stands in `signoff/pending`.

The loss by group of nets, the psat bench at tt with that group's pieces joined (`make rc-nets`):

| pieces joined | pout_4on_dbm | de_4on_pct |
|---|---|---|
| none (rc as extracted) | 20.47 | 28.7 |
| INP, INN | 20.56 | 29.0 |
| VSS | 21.01 | 30.7 |
| DP1 .. DN4 | 20.56 | 29.2 |
| all wiring resistance left out (parasitics c) | 21.43 | 33.2 |

On the working tree before the riser posts grew (psat of 16 periods, rc 20.46 dBm and 28.7 % at tt), joining only the VSS pieces inside the four stacks' outlines gave 20.98 dBm and 30.5 %, against 21.00 dBm and 30.9 % for all of VSS: the VSS loss lies inside the stacks. Each source strip climbs from its diffusion to the TopMetal1 strap through 24 Via1, 24 Via2, 39 Via3, 39 Via4 and 7 TopVia1 cuts at 9 and 2.2 ohm a cut, about 1.5 ohm a strip, so 28 mOhm a side of a unit with 55 strips, beside 11 mOhm of diffusion contacts (29 a strip at 17 ohm). Against a side's transconductance of the order of 1 S that is a few percent of source degeneration. The strips take one column of cuts in the present finger pitch; twice the cuts take back little and cost drain capacitance (The stack's own wiring, below).

The gate path: with the INP and INN pieces joined the real part of the differential input impedance at the carrier falls from 1.403 to 0.963 ohm, 0.440 ohm for both sides, against the tool's 0.399 ohm (0.223 and 0.176, `doc/sizing.md`); `tests/gatepath.test` gatepath-4.1 holds the two within 25 %. On the core of dee9339 the gates cost 1.2 dB at tt.

### The stack's own wiring

`make stack-rc` runs one unit's stack alone at tt (`benches/study/stack_gm.sp`): each drain into 14.7 ohm in a tuned tank, each gate driven by 0.6 V behind 20 ohm, a quarter of the core's source. It runs the stack extracted with capacitance, with rc, and with rc less its VSS pieces. `make check-cdrain` gives the larger drain's capacitance on the rc extraction. Stack variants tiled from the working tree of commit 3d46558:

| stack | c | rc | rc, VSS joined | larger drain |
|---|---|---|---|---|
| as committed | 18.32 dBm | 17.98 dBm | 18.19 dBm | 1419.3 fF |
| TopVia1 on a Metal5 pad a source strip, two columns (14 a strip) | 18.32 dBm | 18.00 dBm | 18.19 dBm | 1420.9 fF |
| the pads, and source Metal2 to Metal4 at 1520 nm and Metal5 at 1420 nm (two columns of Via1 to Via4) | 18.23 dBm | 17.94 dBm | not run | 1992.1 fF |

Neither variant is committed. In this deck the stack's VSS pieces cost 0.21 dB, and twice the cuts from Via1 to TopVia1 take back at most 0.05 dB of it. The wide source strips stand 240 nm from the drain strips instead of 740 nm, which adds 573 fF to each drain, a tenth of the tool's Con of 5.54 pF. `make check-cdrain` then misses by 28 % against its 5 %. So the rest of the stack's VSS loss lies in the diffusion contacts, Metal1 and the strap along the row, not in the cuts. In the core, VSS costs 0.54 dB at tt (`make rc-nets`, above), against 0.21 dB in the stack deck; what makes the difference is not found yet.

### Attempts at psat_4on with rc

psat_4on with rc misses by 0.78 dB at ss_hot_low: 19.22 dBm against 20 dBm. H4's budget of 20.5 dBm is 1.28 dB away.

| attempt | change | result |
|---|---|---|
| 1, commit e46cd47 | gate path fed from the core's middle on wide buses and risers; the stack's gate bus widened (design review m3) | rc psat_4on at ss_hot_low 19.22 dBm and de_4on 25.8 %, from 18.83 dBm and 24.6 % on e9fc12b (`make rc-study`) |
| 2, stack variants of 3d46558 | more cuts from the source strips to TopMetal1 | 0.05 dB at most in the stack deck, and the wide strips add 573 fF to each drain (table above); not committed |
| 3, design point | `psat_target_dbm` 21.8, 21.9 and 22.2, the design file otherwise as committed | `sizing/size.tcl` finds no design at any of the three. At 21.8 and 22.2 the 4-on power factor falls past `pf_min` (by 0.0126 and 0.0122), and at 22.2 the off swing also passes `off_swing_max_v` by 0.064 V. At 21.9 the gain change (0.756 dB past), the drain load and the MIM area (4398 um2 past MIM.gR) fail too |

With capacitance only, the committed design gives 20.20 dBm at ss_hot_low, where the tool predicts 20.91 dBm. The wiring left to shorten costs at most 0.71 dB at tt: VSS 0.54, gates 0.09 and drains 0.08. Of that, the cuts reach 0.05 dB in the stack deck. The design point cannot rise inside the tool's bounds, and the off swing that bounds it already over-stresses with 3 and 1 units on (case R3). So `plan:rc:psat_4on`, `plan:budget:psat_ss_hot_low` and `plan:budget:rc_loss_tt` stay open with their best figures, those of e46cd47. Reaching them takes a stack whose source path to TopMetal1 costs less than the contacts, Metal1 and strap of the present finger pitch allow, or a design point that the combiner's k = 0.7 and Q = 10 do not bound this tightly.

Earlier cores, `make rc-study` with the psat bench at tt and ss_hot_low:

| figure | 4ff5ef9, tt | 4ff5ef9, ss_hot_low | e9fc12b, tt | e9fc12b, ss_hot_low |
|---|---|---|---|---|
| pout_4on_dbm | 20.10 dBm | 18.88 dBm | 20.05 dBm | 18.83 dBm |
| de_4on_pct | 27.6 % | 24.9 % | 27.3 % | 24.6 % |
| rc extraction | 14 min | | 30.5 min | |
