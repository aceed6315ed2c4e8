# Safrex PA core

A switchable, power-combined 2.4 GHz CMOS PA core on IHP SG13G2 1.2 V devices, for a transmit
chain that needs efficiency at back-off. Four cascode pseudo-differential units drive the primaries
of a transformer combiner whose secondaries are in series with the 50 ohm load. A unit that is
turned off presents a small series impedance at its secondary, so the units still on see a higher
load and keep their swing.

The design is made by a Tcl sizing tool that turns supply, load, unit count, class-AB bias point,
drive and output power target into device sizes, SPICE netlists and ngspice control scripts.
Magic Tcl scripts tile hand-drawn leaf cells from the tool's parameter file, and `signoff` checks
layout, extraction and every row of the specification (`signoff/pa_core.limits.toml`).

## Status

The core (`pa_core`) is drawn whole from the tool's parameter file: four `pa_unit` cells, the bias
replica with its feeds, the damping branch and an outer ring (`doc/core_layout.md`). Each unit
holds the drawn stack `pa_stack` (stacked m1 and m2 of both sides and its guard ring), the
centre-tap bypass of cap_cmim plates, the cascode gate driver with its NMOS decoupling, Ct on
each drain and the off-state branch (Cx from each drain to X, a thin-oxide switch from X to VSS,
X biased from EN). All three cells pass signoff's drc and lvs, and no metal plate of the core is
wider than 35 um (`make check-plates`). `make build` fills the core with the kit's
filler, and signoff runs its drc with the density rules (`doc/core_layout.md`). The benches in
`benches/` run on the core extracted with capacitance, at the three CI corners.

Two configurations sign off the design, one a level, and `make` runs both:

| configuration | cells | checks |
|---|---|---|
| `signoff/pa_unit.toml` | pa_stack, pa_unit | drc, lvs, pex, lef, the unit bench (drain capacitance against the tool's Con), the fault quarter_cascode_w |
| `signoff/pa_core.toml` | pa_core | lock, drc with density, lvs, pex, lef, every row of the specification, goals, the fault no_guard_ring (quarter_cascode_w at a release only), rebuilt views |

The core's drc judges MIM.gR on the core alone. Its lvs takes the subcircuits of pa_unit and
pa_stack from the schematic files that the core lists, so they are matched device by device.

The core's verdict reads SIGNOFF OPEN: with 3, 2 and 1 units on, devices exceed the 1.5 V that the
stress goals hold at the saturating drive, which the port table below limits (`signoff/pending`,
`pa_core:goals:`). It is judged with capacitance only, since its rc extraction and transients do
not fit CI's time (design review H3). `make rc-study` runs
every row at the three corners on the core extracted with wire resistance. There psat_4on misses
at ss_hot_low, and the wiring budgets of design review H4 miss too; those rows stand in
`signoff/pending` under `plan:rc:` and `plan:budget:`, out of reach after three attempts
(`doc/core_layout.md`, Attempts at psat_4on with rc).

The sizing equations are in `doc/sizing.md`, the schematic study in `doc/combiner_study.md`.
Everything the specification asks for that is not built or not met yet is a row of
`signoff/pending`, and design faults and their cover are in `doc/design_review.rst`.

| port | direction | function |
|---|---|---|
| INP, INN | in | differential RF input, AC coupled by the driver, biased by the replica |
| IBIAS | in | reference current into the replica, 100 uA |
| EN1 .. EN4 | in | unit enables, VDD on and VSS off |
| DP1, DN1 .. DP4, DN4 | inout | unit drains, to the primaries of the combiner |
| VDD | supply | centre-tap supply, gate drivers, bypass plates, gates of the damping capacitor |
| VSS | supply | common source, substrate |

Units go off from EN4 down. With fewer units on, each on unit sees a larger load and the off
units' drains swing more, so the drive must stay under the figure of this table for every device
to hold 1.5 V drain to source and drain to gate. The figures come from the psat and stress benches
at ff_cold_high, the corner of the most stress, in steps of 0.05 V (`make drive-limits`, table in
`doc/core_layout.md`, Stress in every state). Four units on hold at the saturating drive of the
specification.

| units on | largest drive (vdrive, each side) | output power there, ff_cold_high |
|---|---|---|
| 4 | 0.6 V | 22.32 dBm (`.ci/run`, commit 3120309) |
| 3 | 0.35 V | 17.04 dBm |
| 2 | 0.35 V | 15.45 dBm |
| 1 | 0.25 V | 8.93 dBm |

EN changes only with the drive off, from before the edge until X has recharged from VSS to its
bias. Under drive a rising EN releases the drains before the cascode gate has risen
(`doc/core_layout.md`, EN edges).

## Tools

| tool | use |
|---|---|
| tclsh 8.6 | sizing tool, tests |
| ngspice 45 with the kit's OSDI models | technology tables, benches |
| Magic | leaf cells, tiling, LEF |
| KLayout (Python) | EXTBlock and probe texts added to the written GDS, the kit's fill |
| netgen | run by `signoff` |
| OpenVAF, xschem | behavioural model and symbol (not written yet) |
| `signoff` | the sign-off command |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. The kit is found under `PDK_ROOT` (default
`/opt/pdk`).

## Commands

On a fresh machine, from the project root:

```
make        # size, write netlists, draw the layout, run signoff on both configurations and print the verdicts
make test   # the tcltest suites, two files at a time, the drain-capacitance and plate checks of the drawn core, the hand check
```

`make views` copies the built netlists and LEF into `netlist/` and `views/`, which signoff holds
equal to the built ones. `make study` runs the benches on the schematic with the drawn wiring
as capacitors, at the three CI corners (`doc/sizing.md`). `make rc-study` runs every bench but
the two-tone one at the three corners on the core extracted with wire resistance, which CI leaves
out for time, and `make rc-nets` then runs the psat bench at tt on that netlist with one group of
nets joined to their ports (the gates, VSS, the drains) and the gate path's input-impedance deck
(`doc/core_layout.md`, Wire resistance). `make stack-rc` runs one unit's stack alone at tt,
extracted with capacitance, with rc and with rc less its VSS pieces, for what the stack's own
wiring costs. `make settle` prints the psat bench's supply current
period by period over 32 periods on the schematic at tt (`doc/core_layout.md`, Settling).

`make tech` remakes the committed technology tables `sizing/tech/sg13_lv_nmos.tcl` (with the
thin-oxide switch, the NMOS Cx and the gate-capacitance grids) and `sizing/tech/sg13_hv_nmos.tcl`.
`make check-cdrain` compares the schematic stack's drain capacitance plus Cwire with the extracted
stack, `make check-hand` runs the tool's hand-check decks against its predictions (a figure past
its bound must be listed in `signoff/pending`), and `make cwire` prints the sum of the wiring
capacitors on the drains of the extracted `pa_stack`. `make check-plates` measures every metal plate of `pa_core` against 35 um and every
MIM against 33.8 um a side, since the kit's density deck does not flag a plate with no slit.
