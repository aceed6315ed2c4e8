# pa_unit layout

The unit is one row of fingers with side P on the left and side N on the right, the p+ guard
ring around the row, and the bypass MIM array beside it. Each side is drawn as stacked fingers,
S | G1 | J | G2 | D | G2 | J | G1 | S, where J is the m1-m2 junction with no contact. When m2's
finger width differs from m1's, the junction steps between the two gates, so the cascode can be
resized without touching m1. Because the junctions are not contacted, the schematic lists every
finger as its own m1-m2 pair, which is also what LVS matches.

Every size comes from `build/sizing/pa_core.params.tcl`. Drain strips rise through Metal1 to
Metal5 and TopVia1 to a TopMetal1 strap and TopVia2 to the TopMetal2 strap that carries the DP or
DN label. Source strips go down to a VSS strap on the same layers, which feeds the bypass bottom
plates on Metal5. The tiling script counts every contact, via and strap width that it places and
stops, writing nothing, when one falls short of the tool's figure.

| port | layer |
|---|---|
| DP, DN | TopMetal2 |
| VDD | TopMetal1 (bypass top plates) |
| VSS | TopMetal2 (source strap) |
| INP, INN, CG | Metal2 gate buses |

## Counts

Drawn against asked, for one side's drain and the unit's source, from the tiling script's report
on the layout of commit 7611d54 (42.5 mA a drain):

| strap | contacts | Via1 | Via4 | TopVia1 | TopVia2 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|---|
| drain | 952 / 142 | 816 / 107 | 952 / 107 | 68 / 31 | 60 / 5 | 3.16 / 2.84 um | 2.66 / 2.66 um |
| source | 1932 / 284 | 1656 / 213 | 2760 / 213 | 552 / 61 | 122 / 9 | 5.68 / 5.67 um | 5.31 / 5.31 um |

## Sign-off

`signoff run signoff/pa_core.toml` on commit 75409c6:

| check | result | time |
|---|---|---|
| drc | no violation (KLayout deck of the kit; density and antenna rules not run) | 21 s |
| lvs | 555 devices and 7 ports match, port order as configured | 6 s |
| pex | 1305 fF and 4208 resistors of wiring | 19 s |
| lef | 7 pins, no uncovered metal, 310.4 by 121.79 um | 1 s |

The drain wiring capacitance read by `make cwire` from the same extraction is 473.8 fF on each
of DP and DN, kept in the design file as cwire_ff for step 6 of the tool.

Magic's own full DRC flags MIM.e and Slt.c on the bypass top plates, which the kit's KLayout deck
passes. With `density = true` the 51 um plates would likely break Slt.i, because they can't take
slits over a MIM; density is not run on this cell yet.
