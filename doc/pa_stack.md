# pa_stack layout

The stack is one row of fingers with side P on the left and side N on the right and the p+ guard
ring around the row. The unit draws the bypass plates below it. Each side is drawn as stacked fingers,
S | G1 | J | G2 | D | G2 | J | G1 | S, where J is the m1-m2 junction with no contact. When m2's
finger width differs from m1's, the junction steps between the two gates, so the cascode can be
resized without touching m1. Because the junctions are not contacted, the schematic lists every
finger as its own m1-m2 pair, which is also what LVS matches. Each finger carries the ad, as, pd
and ps of its drawn diffusion, computed by `sizing/lib/geometry.tcl` from the same strip and
junction widths that the tiling script draws.

Every size comes from `build/sizing/pa_core.params.tcl`. Drain strips rise through Metal1 to
Metal5 and TopVia1 to a TopMetal1 strap and TopVia2 to the TopMetal2 strap that carries the DP or
DN label. Source strips go down to a VSS strap on the same layers and to a Metal5 band below
it, which the unit's bypass bottom plates join. The tiling script counts every contact, via and strap width that it places and
stops, writing nothing, when one falls short of the tool's figure.

| port | layer |
|---|---|
| DP, DN | TopMetal2 |
| VSS | TopMetal2 (source strap) |
| INP, INN, CG | Metal2 gate buses |

## Gate buses

Each side's G1 gates are tapped below the row at every source strip, through a poly bridge with two rows of two poly contacts. Under the taps lies the side's gate bus: Metal2 from the taps down to 0.7 um inside the ring (13.15 um), over a Metal1 bus of the same span (13.31 um) that takes in every tap's Metal1 island, so no tap has a Via1 in series. Three rows of Via1 along the bus's lower edge join the two. INP enters the P bus at its outer end from the unit's crossing, INN the N bus at its outer end. The VSS strap's TopMetal2 rises over the row to 5 um under the drain straps' own (TM2.bR), 20.3 um in all.

The taps cannot be fed from the middle of a side: Metal3 to Metal5 of the source and drain strips stand every 1.26 um along the row, so a via stack down to the bus would need a break in the row, and its cuts (9 ohm a Via2 to Via4, 2.2 ohm a TopVia1) would cost more than the middle feed saves. A bus fed from its end counts a third of its end-to-end resistance, one fed from its middle a twelfth. The Metal1 and Metal2 pair fed from its end gives 0.168 ohm a unit side (`sizing/gatepath.tcl`). The same Metal2 alone fed from the middle would give 0.076 ohm, but by hand a 2.5 um break holds about 57 cuts a level from Via2 to Via4 and 9 TopVia1 cuts, about 0.7 ohm, and a TopMetal1 feed over the row to the middle (6.7 um by 68 um) adds 0.18 ohm.

## Counts

Drawn against asked, for one side's drain and the unit's source, from the tiling script's report
on the layout of commit 7611d54 (136 fingers of 5 um, 42.5 mA a drain):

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

The capacitors that `make cwire` sums on the same extraction come to 473.8 fF on each of DP and
DN. Step 6 takes its cwire_ff from the .ac figures below instead (`doc/sizing.md`).

Magic's own full DRC flags MIM.e and Slt.c on the bypass top plates, which the kit's KLayout deck
passes. With `density = true` the 51 um plates would likely break Slt.i, because they can't take
slits over a MIM; density is not run on this cell yet.

## Junctions

Magic counts the whole outline of a diffusion region, gate edges included, and splits the
region's area and perimeter equally between the devices beside it. An inner source strip, a drain
strip and an m1-m2 junction each serve two fingers, and the outer source strip of a side serves
one. The schematic follows the same split. For the 5 um fingers of the design of commit 0aa22b0 (380 nm
strips, 230 nm junction) it writes exactly what the extraction holds:

| finger | ad | as | pd | ps |
|---|---|---|---|---|
| m1, outer | 0.575 um2 | 1.9 um2 | 5.23 um | 10.76 um |
| m1, inner | 0.575 um2 | 0.95 um2 | 5.23 um | 5.38 um |
| m2 | 0.95 um2 | 0.575 um2 | 5.38 um | 5.23 um |

Without these the kit's model assumes 1.7 um2 and 10.68 um on both sides of every finger. The
stepped junction of a narrower or wider m2 is checked the same way in `tests/geometry.test`.

## Drain capacitance

We measure the drain capacitance by .ac at 2.4 GHz and tt, with INP and INN at 0.5 V, CG, VDD and
both drains at 1.2 V, one drain driven and the other AC-grounded. `make check-cdrain` runs this on
the schematic netlist and on the extracted one (signoff extract, parasitics rc), and fails unless
the larger schematic drain plus cwire_ff lies within 5 % of the larger extracted drain. It runs
as the last step of `make test`.

On the layout of the working tree on top of commit 0aa22b0 (136 fingers of 5 um a side):

| netlist | DP | DN |
|---|---|---|
| schematic, kit's default junctions | 692.9 fF | 692.9 fF |
| schematic, drawn junctions | 590.5 fF | 590.5 fF |
| extracted | 974.4 fF | 983.8 fF |
| extracted less schematic | 383.9 fF | 393.3 fF |

With cwire_ff at 393.3 fF the check predicts 983.8 fF for the larger drain against 983.8 fF
extracted, an error of 0.00 %. The drawn junctions take 102.4 fF off each drain.

On the layout of commit 7feaed0 (112 fingers of 10 um a side), in the CI run of `.ci/run` on a
clean clone of that commit:

| netlist | DP | DN |
|---|---|---|
| schematic, drawn junctions | 993.1 fF | 993.1 fF |
| extracted | 1429.0 fF | 1478.0 fF |

cwire_ff scaled to this width is 500.4 fF, so the check predicts 1493.4 fF for the larger drain
against 1478.0 fF extracted, an error of +1.05 %. The same run gives pa_stack 58971 um2 and
1668 fF of wiring, and drc, lvs, pex and lef pass.
