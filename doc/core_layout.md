# pa_unit and pa_core layout

The unit and the core are tiled by `layout/pa_unit.tcl` and `layout/pa_core.tcl` from a parameter file, so a change of size reaches the layout through `make build` with no hand edit. Until the cap_cmim bypass is drawn, `make build` tiles the sizes of commit dee9339 (`design/pa_core.drawn.params.tcl`, written again into `build/drawn/` by `size.tcl -sizes`), and signoff judges that core with its netlists. Both read the terminal boxes that the level below writes (`build/layout/pa_stack.terminals.tcl`, `build/layout/pa_unit.terminals.tcl`). With the NMOS decoupling the unit is 414.4 x 382.0 um and the core 1796.6 x 539.2 um (LEF sizes of `make build`).

## Unit

pa_stack sits at the origin, with its drain straps at the top edge and the bypass below the row: NMOS capacitor tiles whose strips join one Metal5 sheet (VSS) and whose gates one TopMetal1 sheet (VDD), slit along each row. Above it:

- **Off-state grids.** One grid a side over its drain strap, two columns wide. Row 0 holds Ct (outer column) and Csh (inner column), the rows above hold the Cx units. The Cx top plates are one TopMetal1 sheet with the drain strap, their bottom plates one Metal5 sheet (X). Csh's top plate reaches the X sheet over the wider gap above it, through TopVia1 outside both MIMs. Plates join only across the gaps between neighbouring units, because Metal5 and TopMetal1 off a MIM need slits past 30 um (Slt.c).
- **Switches.** Both switches stand on the unit's axis, back to back, in rows of at most 170 fingers, turned so that the two VSS buses face a p+ tap strip between them. The off unit's primary current closes from one X sheet to the other through a few um of wiring. Each drain sheet joins the inner Cx plates of its grid in Metal5.
- **Driver and X bias.** The two inverters, in their own ring, and the divider sit left of the P grid. EN comes down from the unit's top edge on Metal4. ENB rises to the switch gates along the top, CG drops on Metal3 to its bus. Its decoupling, NMOS tiles left of pa_stack under the INP crossing, joins the CG bus through a 12 um TopMetal1 link and pa_stack's VSS through a Metal5 tie. The feed to XN crosses the unit on Metal4.
- **VDD.** A TopMetal2 strap lands through TopVia2 on a 12 um TopMetal1 pad left of the bypass tiles, since their own TopMetal1 is slit, and runs round the CG tiles to the driver. It carries the unit's VDD port.

Every ring (the unit's, the switches', the driver's) joins pa_stack's ring in Metal1, since the substrate is no VSS wire for LVS.

## Core

The four units stand side by side, 20 um apart. Each gap carries two TopMetal1 risers, the INN of the unit on its left and the INP of the unit on its right, up to the input buses above the units (INP on TopMetal1, INN on TopMetal2, which crosses the INP bus). The bias replica, in its own ring, and the two 5 kohm feeds sit left of unit 1 under the buses.

The damping array of NMOS capacitor tiles lies under the units, with its rppd bars along its top edge below the gap between units 2 and 3. The bars' DMP ends reach the tiles' Metal5 sheet; their VSS heads join a Metal1 to Metal5 strap and a TopMetal2 spine up that gap to two TopMetal2 VSS buses, which run over the bypass tiles and tap each unit's VSS strap four times. TopMetal1 bridges, three over each unit's bypass tiles but none near the spine, join the bypass gate sheets to the damping tiles' gate sheet, which carries VDD between the units. Since the tiles carry Metal1, only units 1 and 4 have a Metal1 jumper from their ring to the core's, outside the array; the rings of units 2 and 3 reach VSS through their stacks.

| port | layer | place |
|---|---|---|
| INP | TopMetal1 | left end of the INP bus |
| INN | TopMetal2 | left end of the INN bus |
| IBIAS | Metal2 | left edge, above the replica |
| EN1 .. EN4 | Metal4 | top edge, over each unit's driver |
| DP1, DN1 .. DP4, DN4 | TopMetal2 | each unit's drain straps |
| VDD | TopMetal1 | bridge nearest the core's middle |
| VSS | TopMetal2 | damping spine |

## Build steps and traps

- Magic writes rppd without EXTBlock, so `layout/extblock.py` adds it to each GDS that holds a resistor.
- signoff names an extracted net only from texts in the top cell. `layout/pa_core.tcl` writes the probed nets (CG, XP, XN, ENB, XB, DMP and the first and last stack junction of each side) to `build/layout/pa_core.labels.txt`, and `layout/labels.py` writes them into the GDS as texts on their drawing layers, because Magic writes no text on diffusion.
- Magic's hierarchical output processing took minutes on the core and is off for the unit and the core. The top cells only add metal and cuts of nets that their subcells already carry, and drc and lvs pass on the GDS written that way.
- The LEF is written with `-hide`, which covers the core in one obstruction a layer.
- The taps of each NMOS capacitor tile join a Metal1 strap along its left side, which the tiler runs down to the ring. With taps that met only through the substrate, signoff's lvs took 1028 s instead of 156 s, since every such tap is a net of its own that it traces through the whole layout.
- The last channel's hole in a tile's Metal5 sheet reaches 300 nm past the tile, so pa_stack lowers the bypass tiles 900 nm under its Metal5 band. At 600 nm the band closed the hole and shorted VDD to VSS.

## Design point and results

The first drawn core, tiled at commit f0aa96d's point, met every binding row but two after extraction: at ss_hot_low psat_4on gave 19.86 dBm and de_4on 24.6 %. Its drains carried more wiring than the tool's Cwire (1377.5 fF against 500 fF), most of it through the switch's drain sheet at X. The tool now takes the wiring at the drain and at X apart (`cwire_ff`, `xwire_ff` in `design/pa_core.tcl`) and shrinks Csh by the wiring at X. With the output target raised to 23.0 dBm and the switch allowed up to 5500 um, the fixed point gives 126 fingers of 10 um a side, L1 0.945 nH, eight Cx units of 46.8 um a side, Csh 2.27 pF and a 5520 um switch in four rows of 138 fingers.

Figures of `signoff run signoff/pa_core.toml` with the NMOS decoupling (27 min 50 s on this machine), the core extracted with capacitance:

| row | tt | ss_hot_low | ff_cold_high | limit |
|---|---|---|---|---|
| psat_4on | 22.11 dBm | 20.64 dBm | 23.13 dBm | at least 20 dBm |
| de_4on | 30.5 % | 26.7 % | 32.9 % | at least 25 % |
| de_ratio_2on | 1.04 | 1.16 | 0.96 | at least 0.8 |
| gain_change | 0.30 dB | 0.22 dB | 0.30 dB | at most 1 dB |
| vds_peak_off (goal) | | | 1.486 V | at most 1.5 V |
| vgd_peak_off (goal) | | | 1.483 V | at most 1.5 V |
| vmim_peak (goal) | | | 2.86 V | at most 15 V |

iq over the 30 mismatch samples at tt lies between 58.5 and 65.4 mA (at most 100 mA). The two-tone IM3 at tt is -22.4 dBc at the bench's drive, which lies 11 dB under psat_4on, not 6 dB (stretch row). The stress with 1 or 3 units on is in `signoff/pending` (case R3).

## Wire resistance

CI judges the core with capacitance only, because its rc extraction and transients do not fit the 60 minute budget (design review DR9). `make rc-study` runs the psat bench on the core extracted with wire resistance. With the NMOS decoupling it gave:

| figure | tt | ss_hot_low |
|---|---|---|
| pout_4on_dbm | 19.80 dBm | 18.40 dBm |
| de_4on_pct | 23.4 % | 20.3 % |

So psat_4on and de_4on are not met once the wiring's resistance is in, and both stand in `signoff/pending` with these figures (design review L2). To find where the power goes, the rc netlist of the tt run on commit 9168aa9 (before the NMOS decoupling) was simulated at 4 on (16 periods) with the pieces of one net at a time joined to its port:

| pieces joined | pout_4on_dbm | de_4on_pct |
|---|---|---|
| none (rc as extracted) | 19.86 | 23.5 |
| DP1 .. DN4 | 19.93 | 23.9 |
| VSS | 20.50 | 25.5 |
| INP, INN | 21.08 | 27.2 |
| all wiring resistance left out (parasitics c) | 22.04 | 31.3 |

The gate distribution costs most, 1.2 dB, and the VSS path 0.6 dB. The gate bus inside pa_stack is 2 um of Metal2 along each side, fed from one end, and the next step is a wider gate bus fed from its middle.

`make check-hand` passes at the point sized without the X wiring but for Pout, which the tool predicts 1.31 dB higher than the schematic gives at tt (bound 1 dB).
