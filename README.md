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

`pa_unit` holds the stacked m1 and m2 devices of both sides, the bypass MIM array and its guard
ring, and passes signoff's drc, lvs, pex and lef (`doc/pa_unit.md`). The sizing equations and the
design point are in `doc/sizing.md`. Everything the specification asks for that is not built or
not met yet is a row of `signoff/pending`, and design faults and their cover are in
`doc/design_review.rst`.

| port | direction | function |
|---|---|---|
| INP, INN | in | RF gates |
| DP, DN | inout | drains, to the unit's primary |
| CG | in | cascode gate |
| VDD | supply | bypass top plate |
| VSS | supply | common source, substrate, bypass bottom plate |

## Tools

| tool | use |
|---|---|
| tclsh 8.6 | sizing tool, tests |
| ngspice 45 with the kit's OSDI models | technology tables, benches |
| Magic | leaf cells, tiling, LEF |
| KLayout, netgen | run by `signoff` |
| OpenVAF, xschem | behavioural model and symbol (not used yet) |
| `signoff` | the sign-off command |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. The kit is found under `PDK_ROOT` (default
`/opt/pdk`).

## Commands

On a fresh machine, from the project root:

```
make        # size, write netlists, draw the layout, run signoff and print its verdict
make test   # the tcltest suites
```

`make tech` remakes the committed technology table `sizing/tech/sg13_lv_nmos.tcl`, and
`make cwire` prints the drain wiring capacitance of the extracted `pa_unit`.
