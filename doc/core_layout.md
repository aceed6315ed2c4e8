# pa_unit and pa_core layout

The unit and the core are tiled by `layout/pa_unit.tcl` and `layout/pa_core.tcl` from `build/sizing/pa_core.params.tcl`, so a change of size reaches the layout through `make build` with no hand edit. Both read the terminal boxes that the level below writes (`build/layout/pa_stack.terminals.tcl`, `build/layout/pa_unit.terminals.tcl`). The design point of commit f0aa96d gives a unit of 374.3 x 456.5 um and a core of 1636.6 x 926.7 um.

## Unit

pa_stack sits at the origin, with its drain straps at the top edge and the bypass array below the row. Above it:

- **Off-state grids.** One grid a side over its drain strap, two columns wide. Row 0 holds Ct (outer column) and Csh (inner column), the rows above hold the seven Cx units. The Cx top plates are one TopMetal1 sheet with the drain strap, their bottom plates one Metal5 sheet (X). Csh's top plate reaches the X sheet over the wider gap above it, through TopVia1 outside both MIMs. Plates join only across the gaps between neighbouring units, because Metal5 and TopMetal1 off a MIM need slits past 30 um (Slt.c).
- **Switches.** Both switches stand on the unit's axis, back to back, as three rows of 166 fingers each, turned so that the two VSS buses face a p+ tap strip between them. The off unit's primary current closes from one X sheet to the other through a few um of wiring. Each drain sheet joins the inner Cx plates of its grid in Metal5.
- **Driver and X bias.** The two inverters, in their own ring, and the divider sit left of the P grid. EN comes down from the unit's top edge on Metal4. ENB rises to the switch gates along the top, CG drops on Metal3 to the decoupling column left of pa_stack. The feed to XN crosses the unit on Metal4.
- **VDD.** A TopMetal2 strap runs from the bypass plate round the CG column to the driver. It carries the unit's VDD port.

Every ring (the unit's, the switches', the driver's) joins pa_stack's ring in Metal1, since the substrate is no VSS wire for LVS.

## Core

The four units stand side by side, 20 um apart. Each gap carries two TopMetal1 risers, the INN of the unit on its left and the INP of the unit on its right, up to the input buses above the units (INP on TopMetal1, INN on TopMetal2, which crosses the INP bus). The bias replica, in its own ring, and the two 5 kohm feeds sit left of unit 1 under the buses.

The damping array lies under the units, with its 18 rppd bars along its top edge below the gap between units 2 and 3. The bars' VSS heads join a TopMetal2 spine up that gap to the VSS bus, which runs over the bypass plates and taps each unit's VSS strap twice. TopMetal1 bridges join each bypass plate to the damping top plates, which carry VDD between the units.

| port | layer | place |
|---|---|---|
| INP | TopMetal1 | left end of the INP bus |
| INN | TopMetal2 | left end of the INN bus |
| IBIAS | Metal2 | left edge, above the replica |
| EN1 .. EN4 | Metal4 | top edge, over each unit's driver |
| DP1, DN1 .. DP4, DN4 | TopMetal2 | each unit's drain straps |
| VDD | TopMetal1 | first bridge of unit 1 |
| VSS | TopMetal2 | damping spine |

## Build steps and traps

- Magic writes rppd without EXTBlock, so `layout/extblock.py` adds it to each GDS that holds a resistor.
- signoff names an extracted net only from texts in the top cell. `layout/pa_core.tcl` writes the probed nets (CG, XP, XN, ENB, XB, DMP and the first and last stack junction of each side) to `build/layout/pa_core.labels.txt`, and `layout/labels.py` writes them into the GDS as texts on their drawing layers, because Magic writes no text on diffusion.
- Magic's hierarchical output processing took minutes on the core and is off for the unit and the core. The top cells only add metal and cuts of nets that their subcells already carry, and drc and lvs pass on the GDS written that way.
- The LEF is written with `-hide`, which covers the core in one obstruction a layer.
