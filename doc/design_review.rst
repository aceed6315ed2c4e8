Design review of the PA core
============================

The plan was read against the specification before any design work, and again later. Each row
below is a failing case that was found by hand calculation or a short simulation, with what we do
about it and the test or run that covers it. Where that test does not exist yet, the row says so
and ``signoff/pending`` carries a ``plan:`` or spec row for it. Rows DR1 to DR11 came from the
first reading, rows R1 to R3 from a second reading of the plan, which was checked by simulation
where a block of ours already existed, rows G1 to G5 from the review of the gain-change map
and of the switch measurement, rows L1 to L3 from the first layout of the whole core, and rows
H1 to H5 and m1 to m6 from the review of the repaired core plan (H3, H4, m3 and m5 with the
wiring work), rows K1 to K3 from the review of the core with its cap_cmim bypass, and row C1
from CI's time-out on commit 83ba1b3.
Schematic figures in the last column come from the runs of ``signoff sim`` and
``make check-hand`` on commit f0aa96d that ``doc/combiner_study.md`` records, and those of rows
H1 to m6 from ``make sizing``, ``make study`` and ``make check-hand`` at commit 27e4c74, which
``doc/sizing.md`` records. Extracted figures come from the runs that ``doc/core_layout.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - DR1
     - An off unit tuned to the lossless leakage resonance keeps Re Zth_off near 0.30 wL2 with
       Q = 10 windings, so de_ratio_2on falls to about 0.65 and the gain change to about 1.1 dB.
       The first probe hid this behind an ideal short.
     - serious
     - The off target is a drain AC short through a large switched Cx. The tool carries R1, R2,
       Ron and the switch capacitance and picks the off target with the least loss.
     - The core's benches on the schematic at the three CI corners with the real switch
       (``doc/combiner_study.md``), and the hand check of Zth_off (``make check-hand``). Not yet
       after extraction (``pa_core:spec:de_ratio_2on``).
   * - DR2
     - With L1 resonating the device capacitance alone, L1 is near 34 nH or the drain load has
       a power factor near 0.63, giving about 26 % drain efficiency and 17 dBm at ss_hot_low.
     - serious
     - A fixed Ct on each drain, the tank tuned for a real drain admittance at 4 on, L1 from
       Re(Y) and W from 2 Vpk abs(Y).
     - The hand check holds the tool's Pout and drain efficiency at tt to the schematic within
       1 dB and 5 points (``make check-hand``).
   * - DR3
     - Con is mostly MIM (x 0.9 to x 1.1 over corners) plus 3 to 6 % from extraction. A primary
       loop Q near 10 loses 10 % of Zth_on at 5 % detuning, and the gain change reaches about
       2 dB at ss_hot_low.
     - serious
     - Ct, Cx and the switch are one fixed point with Cwire from the first extraction, and the
       tool must hold 1 dB of gain change at Con x 0.88 and x 1.12.
     - Cwire comes from the .ac difference of the extracted and the schematic pa_stack
       (``make check-cdrain``). The tool holds its predicted gain change at Con x 0.88 and
       x 1.12 to 0.5 dB, and the gain bench on netlists with the drain MIMs scaled gives
       0.37 and 0.20 dB at tt (``doc/combiner_study.md``). The first extraction of the whole
       core gave more wiring than Cwire held, 1377 fF on a drain, and the fixed point was
       re-run with the drain and X wiring apart (``doc/core_layout.md``). Extracted with
       capacitance, the gain change is at most 0.30 dB at the three CI corners.
   * - DR4
     - A damping resistor in series with the bypass leaves about 5 ohm at 2 fcarrier on the
       centre taps, so 0.5 to 1 V of ripple reaches the drains and costs 3 to 6 dB.
     - serious
     - Bypass with no series resistance, sized for less than 50 mV of ripple, and a separate RC
       damping branch.
     - The tool sizes the unit bypass from the second-harmonic current at the worst corner, the
       least NMOS capacitance and its channel resistance (``tests/sizing.test`` figures-1.3 and
       1.4). The psat bench prints ripple_ct_mv, and the hand check holds the tool's prediction
       to it within 30 % (``make check-hand``).
   * - DR5
     - A switch from the drain to X conducts near every drain trough in the on state and cannot
       turn on in the off state, so Cx is never switched and the gain change returns to 6 dB.
     - serious
     - Cx from the drain to X, a switch from X to VSS with its gate on ENB (thin oxide, see G5),
       and X biased from EN through a divider and a high-value resistor.
     - ``tests/combiner.test`` holds the state table by .op of a unit on and off and the branch
       topology of the netlist (unit-1.1 to 1.3). An extracted netlist cannot name the switch, so
       the psat and stress benches print x_on_min_v, the lowest X of the units that are on; the
       switch conducts once X falls about a threshold below VSS. On the schematic it is -0.264 V
       at 4 on and -0.297 V at worst (3 on) at ff_cold_high.
   * - DR6
     - In the 2-on state the off unit's m2 holds the whole drain swing with its gate at VSS,
       1.7 to 1.8 V of VDS and VGD at ff_cold_high, and no figure measured it.
     - serious
     - The off network shorts the off drain. The psat bench prints vds_peak_off_v and
       vgd_peak_off_v, held at 1.5 V by goals.
     - Goals in ``signoff/pa_core.toml``. Extracted with capacitance the largest of the two is
       1.482 V at ff_cold_high.
   * - DR7
     - The hv switch needs about 1 ohm for a branch Q of 20, so it is thousands of um wide and its
       own capacitance (0.7 to 0.9 Cx) in series with Cx detunes the on tank.
     - serious
     - Cx and the switch width are sized together from the switch's table, and the tool stops
       when no width up to sw_w_max_um holds the bounds of the design file.
     - ``tests/sizing.test``: every bound of the drawn network just inside and just past what
       rounding may use up (bounds-1), and a branch Q, a stack capacitance and a switch width
       past reach, each stopping the tool with a message (bounds-2.1 to 2.3).
   * - DR8
     - A stacked leaf with one finger width can't draw m2 at W/4 beside m1 at W, so the
       quarter_cascode_w fault would fail LVS or test a quartered unit.
     - serious
     - Two width keys, and the stacked leaf steps the shared junction when they differ.
     - ``tests/layout.test`` reads m2's width from the extracted netlist of a stacked device
       with unequal widths. The fault ``quarter_cascode_w`` rebuilds netlist and layout from the
       patched tool. In CI it must fail pa_unit's spec:con_ratio, and at a release
       (``signoff run --release``) the core's spec:psat_4on (row C1); on the schematic the patch
       gives 15.16 dBm at ss_hot_low and 17.97 dBm at tt.
   * - DR9
     - At 3 minutes an extracted transient, the benches and faults pass the 60-minute CI budget
       before build and tests, and a 10 MHz two-tone needs 15,000 points.
     - serious
     - gain by .ac on the extracted netlist, the two-tone at 2.36 and 2.44 GHz, and transient
       point counts fixed from the first timed extracted psat run.
     - Timed on this 8-core machine, on the core tiled at commit f0aa96d's point: the rc
       extraction of ``signoff sim signoff/pa_core.toml psat`` took 19 minutes, and a 2-period
       psat deck on its netlist about 47 s a carrier period, against 2.75 minutes
       (``signoff extract``) and 23 s with capacitance only. ``.ci/run`` on a clean clone of
       commit da0f660 took 41 min 47 s. The
       core is judged with capacitance only in CI, the psat bench keeps 4 and 2 on and a new
       stress bench runs 3 and 1 on beside it, both stopping at 16 periods (settle_db at most
       0.022 dB on the schematic). The rc psat is ``make rc-study``, and its shortfall is the
       row L2 below.
   * - DR10
     - The budget said about 300 mA at Psat, where 140 mW at 35 % is 333 mA, 42 mA a drain.
     - minor
     - Budget corrected. The tool derives contact, via and strap counts from its predicted DC
       currents, and the leaf and tiling scripts draw them.
     - ``tests/sizing.test`` (42 mA gives 140 contacts, 105 vias a level, 30 TopVia1), and the
       tiling script stops when it draws fewer than asked.
   * - DR11
     - The on-state VDS estimate put the m2 source at VDD - VGS, where at the drain peak m1 is
       off and the junction charges only to about VDD - Vth.
     - minor
     - Budget corrected to VDD + Vth - Vknee.
     - The psat bench's vds_peak_v, the stretch row: 1.206, 1.093 and 1.298 V at tt,
       ss_hot_low and ff_cold_high on the schematic.
   * - R1
     - A primary split in two halves coupled at 0.99, each half carrying wLh/Q, has a
       differential Q of 19.9, not 10, so every bench would flatter efficiency and gain change.
       ``tests/cases/primary_q_split.sp`` (L1 = 1.3 nH) printed primary_q = 19.9.
     - serious
     - The combiner template puts R1/2 in each half, with R1 = wL1/qwind from the whole
       differential primary inductance, and an .ac test of the template expects qwind.
     - ``tests/combiner.test`` combiner-1.1 measures the template's primary Q by .ac and expects
       qwind within 2 %.
   * - R2
     - With drive present, an EN edge can take the cascode gate to VSS before the off switch
       conducts (about 2.3 V drain to gate on m2), and a rising EN leaves X below VSS for many
       carrier periods while it recharges through its resistor.
     - serious
     - The port tables will state that RF drive is off from before each EN edge until X settles,
       unless an edge sequence that is safe under drive is designed. An EN-edge transient holds
       VDS, VGD and X.
     - ``make en-edges`` (``benches/study/en_edge.sp``) steps EN one unit every 160 periods under
       drive on the schematic at tt and ff_cold_high. A falling edge is ordered safely (the switch
       conducts before CG falls). On a rising edge ENB releases the drains before CG rises, and
       m2 of the rising unit reaches 2.38 V drain to source at tt. X, pumped by the drive, then
       settles in about 3 us. The port table of ``README.md`` asks the drive off from before each
       edge until X has recharged from VSS to its bias. No bench runs that sequence, and the
       driver that would order the rising edge is not drawn (``plan:case:en_edges_under_drive``;
       ``doc/core_layout.md``, EN edges).
   * - R3
     - Three units on and one off is a legal state, and the off unit's swing grows with the load
       current, so its m2 may see about 1.62 V where the 2-on run shows 1.5 V. Stress on on
       units while others are off is not reported either.
     - serious
     - The saturated stress run covers 1, 2, 3 and 4 units on and reports the largest VDS and
       VGD over all units, on and off, against the same 1.5 V goals.
     - The psat bench (4 and 2 on) and the stress bench (3 and 1 on) measure every state in one
       loop, and stretch rows with goals at 1.5 V hold vds_peak_all, vgd_peak_all and vsw_peak of
       each bench. At the saturating drive only 4 on holds at every corner (``.ci/run`` on commit
       3120309; ``doc/core_layout.md``, Stress in every state). The tool predicts every device's
       stress in every state and prints each past 1.5 V, and ``make check-hand`` holds its 3-on
       figures to a stress deck at tt within 0.1 V (``tests/hand.test`` hand-1.18 to 1.23,
       ``tests/stress.test``). ``make drive-limits`` at ff_cold_high gives the largest drive that
       holds 1.5 V, 0.35 V with 3 and 2 on and 0.25 V with 1 on, which the port table states.
       The goals that miss at the saturating drive are rows of ``signoff/pending``.
   * - G1
     - Cser midway between the 4-on and 2-on loop reactances leaves equal and opposite residues
       and 3 to 5 dB of gain change at the gain-change map's designs.
     - serious
     - Cser is the root of abs(Zloop,4on) = 2 abs(Zloop,2on) with the lower string voltage.
     - ``tests/combiner.test``: at the tool's Cser the gain bench on the schematic at tt is
       within 0.5 dB of the prediction and under 1 dB (combiner-2.1); at the midway value it
       misses the 1 dB row (combiner-2.2), so a midway rule would be caught. The tool's own
       midway figure lies more than 0.5 dB below the schematic's, a listed miss (combiner-2.3).
   * - G2
     - The switch's off capacitance in series with Cx adds to the on-state drain capacitance,
       which a fixed branch-Q rule left out.
     - serious
     - The tool takes the switch's off admittance from the technology table and has no fixed
       branch Q. It stops when no switch width up to sw_w_max_um holds the bounds.
     - ``tests/combiner.test`` combiner-3.1: the tool's on-state drain admittance against a
       differential .ac of the unit, real and imaginary parts within 5 % at tt.
       ``tests/sizing.test`` bounds-2.3: a switch width past reach stops the tool.
   * - G3
     - With Cser split into 4 Cser beside each secondary, three sections of the string have no
       DC path.
     - minor
     - A 50 kohm bleed from each floating section to ground in the model.
     - ``tests/combiner.test``: the .op converges with the string in one piece and split with its
       bleeds (combiner-1.2, 1.3). Without the bleeds ngspice 45 still finds an operating point
       through gmin, so the missing bleed is not caught by .op, a listed miss (combiner-1.4).
   * - G4
     - vmim_peak_v was not a psat figure, its definition left DC out, and X and the cascode gate
       carry no label after extraction.
     - minor
     - The psat bench prints the largest instantaneous voltage, DC included, across every MIM
       of the core and every series capacitor of the combiner in each of the four states, from
       the node pairs the tool writes into ``build/sizing/probes.spice``. X and CG are labelled
       in the core's top cell.
     - Goals at 15 V, the least BVMIM of the SG13G2 process specification (section 2.12), on
       vmim_peak (4 and 2 on, psat bench) and vmim_peak_odd (3 and 1 on, stress bench).
       signoff names extracted nets only from texts in the top cell, so ``layout/labels.py``
       writes CG, XP, XN, ENB, XB, DMP and the end junctions of each stack into pa_core's GDS.
   * - G5
     - The kit's sg13_hv_nmos switch has an off capacitance with a Q of about 4.5 at 2.4 GHz,
       and that loss sits on every on drain.
     - serious
     - Both switches are characterised into the technology tables with their off admittance,
       and the thin-oxide sg13_lv_nmos switch is drawn, with X biased at 0.5 V from EN.
     - With the hv switch the tool finds no drain network that holds 0.5 dB of gain change over
       the Con spread (``doc/combiner_study.md``). The lv switch's own stress is printed as
       vsw_peak_v and belongs to case R3.
   * - L1
     - The kit's deck recommends at most 174800 um2 of MIM a chip (MIM.gR). The plan's
       decoupling alone, 150 pF of bypass and 450 pF of damping as cap_cmim, is about 0.4 mm2,
       and the first drawn core held about 1.1 mm2.
     - serious
     - The bypass, the damping capacitor and the cascode-gate decoupling are thin-oxide NMOS
       capacitors (``layout/leaf/moscap.tcl``), which leaves Cx, Csh and Ct as the only MIM,
       154676 um2 in the GDS of ``make build``. Their channel resistance, Rsq L / 12 W with
       3995 ohm/sq at ss_hot_low, puts 0.21 ohm in each unit's bypass, which the tool sizes the
       ripple with, and 0.26 ohm in the damping capacitor, which the tool takes off the rppd
       bars. The kit's model is quasi-static, so the benches see neither. In an off unit CG sits
       at VSS, where the NMOS keeps about an eighth of its capacitance and the driver's
       inverter holds the node.
     - signoff's drc on the three cells, MIM.gR judged on pa_core alone since row K1. The .ac of
       each array's netlist line against the
       tool's capacitance (``tests/combiner.test`` decap-1.1), and the kit figures from
       ``sizing/tech/moscap.sp`` at the three CI corners.
   * - L2
     - Wire resistance of the drawn core costs output power that an extraction with
       capacitance only does not show: on the first drawn core psat_4on fell from 21.47 dBm (c)
       to 18.89 dBm (rc) at tt. With every VSS piece joined to the port it came back to
       20.15 dBm, so about half of it was the VSS path to a port at one end of the core.
     - serious
     - The VSS port moved to the middle of two TopMetal2 buses with four taps a unit (six of 20 um
       since commit e46cd47). On the core
       of dee9339 the loss was 2.3 dB at tt, of which the gate buses took 1.2 dB and VSS 0.6 dB,
       and on the core of commit 4ff5ef9 it is 1.59 dB and 7.3 points of drain efficiency at tt
       (18.88 dBm and 24.9 % at ss_hot_low); on the filled core of commit e9fc12b 1.61 dB and 7.2
       points (18.83 dBm and 24.6 % at ss_hot_low). Commit e46cd47 feeds the gates from the core's
       middle on wide buses and risers and widens each stack's gate bus (row m3): the loss at tt is
       0.96 dB and 4.4 points, of which the gates take 0.09 dB, the drains 0.08 dB and VSS
       0.54 dB, nearly all of it inside the stacks (row H4).
     - ``make rc-study`` and ``make rc-nets`` (``doc/core_layout.md``, Wire resistance).
   * - L3
     - The drawn off-state branch puts 1.19 pF of wiring on X (the switch's drain sheet over its
       source wiring), which the tool had left out, so the first drawn core was tuned low and
       lost 4 points of drain efficiency at tt.
     - serious
     - The tool takes the wiring at the drain (cwire_ff) and at X (xwire_ff) from the extracted
       core and shrinks Csh by the wiring at X.
     - The design file records both from the extraction and the .ac check that their sum
       predicts (1360 against 1377.5 fF).
   * - H1
     - With every capacitor of the off-state branch on MIM, the gain-change map's robust designs
       need Cx from 12.2 pF a side, and the drawn branch alone takes 154676 um2 of the kit's
       recommended 174800 um2, which leaves almost nothing for a cap_cmim bypass.
     - serious
     - The tool sums the core's MIM as drawn (plates of at most 33.8 um, bypass included) and holds
       it inside the kit's area as a bound of its fixed point, and sizes the branch with Cx on MIM
       and on a thin-oxide NMOS capacitor. On NMOS the channel's loss (5.5 kohm/sq at 0.7 V gate
       to X) costs the on state its power factor (0.69) and 5 points of drain efficiency, so the
       design keeps Cx on MIM and leaves the bypass 15 plates a unit, sized for 110 mV of ripple
       (``doc/sizing.md``). The chosen design takes 173196 um2.
     - ``tests/sizing.test`` mim-1.1 (1 um2 inside and past the area), mim-1.2 (the committed design
       just inside, and a kit area that leaves no room past the bypasses stops the tool), mim-1.3
       and mim-1.4 (plate sides), compare-1.1 (both devices recorded), cxtool-1.1 and cxtool-1.2
       (a garbled or missing cx entry of the table stops the tool and writes nothing). ``tests/tech.test`` cx-2.1
       (the NMOS table against an .ac of a 227-finger device, 0.33 %) and cx-3.1, cx-3.2 (channel
       resistance against hand figures). ``make study`` on the schematic at the three CI corners.
       Drawn at commit 5fb1682, pa_core holds 173196 um2 in 172 plates, and signoff's drc of the
       core alone passes MIM.gR (row K1). signoff's spec rows on the extracted core are in
       ``doc/core_layout.md``.
   * - H2
     - The off cascode's gate sits at VSS, so with 3 units on its drain-to-gate voltage reaches the
       centre tap plus the off swing, and an EN step from 4 to 1 on takes VDD up through the feed.
     - serious
     - Sizing half: the tool predicts the off swing and the off cascode's drain-to-gate peak in
       every state at every corner, and sizes the damping branch from the supply's overshoot on
       the largest one-unit step under drive (164 mA): 8 times the bypass holds it to 85 mV
       against the 90 mV of overshoot_max_mv. A larger Cx on NMOS was measured (H1) and does not
       hold the on state.
     - ``tests/sizing.test`` damping-1.1 (the feed's ring against Z0 times the step), damping-1.2,
       damping-1.3 (the ladder just inside and past the bound) and damping-1.4. The predicted off
       swing with 3 on is 0.278 V at ff_cold_high, and ``make study`` gives 1.787 V drain to source
       with 1 on and 1.588 V drain to gate with 3 on there, so case R3 stays open. Under drive the
       EN edges over-stress (row R2), so EN changes only with the drive off; the supply peaks at
       1.269 V over the edges at ff_cold_high (``make en-edges``).
   * - H3
     - With the rc core, CI needs the rc extraction (19 minutes then, 16.6 minutes on the core of
       commit e46cd47) and transients that take about twice as long as with capacitance, past the
       60 minutes of CI. The plan asks the extracted device count as a design figure and settling
       shortened by the benches' initial conditions.
     - serious
     - The core stays "c" in CI, and ``make rc-study`` runs every row at the three corners on the
       rc core, each miss a pending row. The tool counts the devices it draws (``devices_core``,
       7498, of them 4416 off-switch fingers), which the rc netlist of e46cd47 holds too.
       A bench source that starts the supply feed at the tool's loaded current does not shorten
       the ring of the supply current, so the psat bench runs 24 periods from the DC point, with
       goals on settle_db (0.05 dB) and on the supply current's change over the last two periods
       (0.5 %).
     - The CI time and each bench's time in the closing note of issue 18; the rc study's figures
       and times with their commit in ``doc/core_layout.md``, and the settling study there.
   * - H4
     - Psat at tt does not cover the wiring and the corner together: a plan target of 21.5 dBm at tt
       leaves 19.74 dBm at ss_hot_low after the corner and the wiring.
     - serious
     - Budgets at ss_hot_low with rc: at least 20.5 dBm and 27 %, and the loss from c to rc at tt
       at most 0.3 dB and 1.5 points. Not met: the rc study of e46cd47 gives 19.22 dBm and 25.8 % at
       ss_hot_low and a loss of 0.96 dB and 4.4 points at tt. The core with capacitance gives
       20.20 dBm and 29.9 % at ss_hot_low itself, and VSS inside the stacks costs about 0.5 dB.
       Three attempts are recorded: the gate path of e46cd47, twice the source strips' cuts
       (0.05 dB at most in the stack deck, and 573 fF more on each drain with the wider strips,
       not committed), and the design point at 21.8 to 22.2 dBm, where the tool finds no design.
       The rows stay open with their best figures.
     - The rc study at ss_hot_low, ``make stack-rc`` and ``make check-cdrain`` on the stack
       variants (``doc/core_layout.md``, Attempts at psat_4on with rc);
       ``plan:budget:psat_ss_hot_low`` and ``plan:budget:rc_loss_tt`` in ``signoff/pending``.
   * - H5
     - A 34 um MIM has a 35.2 um Metal5 plate (0.6 um of MIM.c), past the 35 um of Slt.i, and a
       MIM may carry no slit (Slt.e1). The kit's density deck flags a plate with too few slits but
       never one with none, so density = true cannot catch it. The core of dee9339 had Cx MIMs of
       47.1 um and Csh MIMs of 38.8 um.
     - medium
     - MIM plates of at most 33.8 um (the kit table of the tool), each with its own Metal5 and
       TopMetal1 joined to its neighbours by bridges. The first tiling of the present design still
       had a 48.6 um Metal5 plate where the inner Cx column met the switch's drain sheet along its
       whole height, so the sheet now joins each plate through a 12 um tab. The bottom plates now
       reach down to Metal3 (Cx) and Metal1 (bypass) for the density, in two strips of the Metal5
       plate's outline 0.6 um apart (Slt.c asks slits in Metal1 to Metal4 past 30 um).
     - ``make check-plates`` (``layout/plate_width.py``) in ``make test`` measures every metal: on
       the filled core of the fill change (doc/core_layout.md), 5684 Metal1, 4725 Metal2, 4811
       Metal3, 4799 Metal4, 2625 Metal5, 36 TopMetal1 and 14 TopMetal2 plates, none over 35 um,
       and 172 MIMs of at most 33.8 um. ``tests/layout.test`` layout-9.1 to 9.20 (35.0 um passes
       and 35.1 um fails on Metal3, Metal5 and TopMetal1, a 33.8 and a 33.9 um MIM, the largest MIM
       side in both orders, a missing, a garbled and a two-cell GDS).
   * - m1
     - signoff's drc holds pa_core and pa_unit in one layout, about 218500 um2 of MIM with the
       bypass back, so MIM.gR stays a tool row.
     - minor
     - Replaced by row K1. The ``tool:`` row, ``make check-mim`` and its tests are gone.
     - Row K1.
   * - m2
     - The ripple figures were low: 40 pF at 4.8 GHz is 0.83 ohm, 55 mV at 66 mA.
     - minor
     - The bypass is sized from the worst corner's second-harmonic current at the plates' least
       capacitance, with their own series resistance, and the prediction shares that current
       between the drains' capacitance and the centre tap.
     - ``tests/sizing.test`` figures-1.3 and 1.4 (22 plates of 33.8 um hold 100 mA to 97.41 mV, a
       hair more takes 23). ``make check-hand`` holds the prediction to the schematic's 4-on run
       within 30 %, and misses it: 47.9 against 27.2 mV (``plan:hand:ripple_ct_mv``).
   * - m3
     - One side's gates are about 8.7 ohm behind the 5 ohm source, so each ohm of gate wiring costs
       about 0.43 dB of gate swing.
     - minor
     - The core's buses are fed from its middle, 24 um of TopMetal1 and TopMetal2 on 10 um risers,
       and each stack's gate bus is 13 um of Metal2 over 13 um of Metal1 that takes in every tap,
       fed from its outer end (``doc/pa_stack.md``, Gate buses). ``sizing/gatepath.tcl`` computes
       each side from the drawn widths: 0.223 ohm for INP and 0.176 ohm for INN, held at
       rgate_max_ohm 0.25 ohm by ``make build``, against the about 0.15 ohm that the plan asks
       (``plan:review:m3``).
     - ``tests/gatepath.test`` (hand figures, the bound just past and inside), and the rc study:
       the input impedance's real part falls by 0.440 ohm with the INP and INN pieces joined,
       against the tool's 0.399 ohm for both sides (``tests/gatepath.test`` gatepath-4.1), and the
       psat bench gains 0.09 dB at tt.
   * - m5
     - The wiring budget is a difference between c and rc, which a CI run of one kind never computes.
     - minor
     - The rc rows are the gate, as pending rows until they hold, and the budget is the design target
       that the rc study checks.
     - ``make rc-study``; the ``plan:rc:`` and ``plan:budget:`` rows of ``signoff/pending``.
   * - m6
     - The plan put the cascode-gate decoupling on cap_cmim in one place and NMOS in another, and
       the MIM budget did not count it.
     - minor
     - NMOS, as drawn: the tool sizes it as NMOS tiles of 2 um gates, and the MIM sum counts only
       plates.
     - ``tests/combiner.test`` decap-1.1 (.ac of the cascode-gate line against the tool's
       capacitance), and ``tests/sizing.test`` mim-1.5 (the cap_cmim lines of the written netlists
       sum to the tool's MIM figure, and none sits on the cascode gate).
   * - K1
     - The ``tool:`` row on MIM.gR was not the tool's. A copy of ``signoff/pa_core.toml`` that
       lists only pa_core passes MIM.gR (173196 um2), so the row came from three levels in one
       configuration, and ``make check-mim`` stood in for a check that signoff makes.
     - medium
     - One configuration a level. ``signoff/pa_core.toml`` holds the core alone with its benches,
       goals, faults and rebuilt views, and its lvs takes the subcircuits of pa_unit and pa_stack
       from the schematic files that it lists. ``signoff/pa_unit.toml`` holds pa_stack and pa_unit
       (drc, lvs, pex, lef) and the unit bench, whose con_ratio row holds each drain's on-state
       capacitance of the extracted unit within the tool's Con spread of x 0.88 to x 1.12, since
       signoff runs no analog configuration without a binding row. ``make`` runs both. The
       ``tool:`` row, ``make check-mim``, ``layout/mim_area.py`` and tests layout-8.1 to 8.8 are
       gone.
     - The core's drc in CI, MIM.gR included, and ``signoff run signoff/pa_unit.toml``: both
       read SIGNOFF PASS in ``.ci/run`` on a clean clone of commit 87ddf60.
       ``tests/combiner.test`` combiner-3.2 holds the unit bench on the wired schematic at tt to
       an independent .ac deck of the same unit (5.529 pF and 0.911 mS a drain, within 0.5 %),
       and combiner-3.3 stops it without the tool's Con.
   * - K2
     - The rc netlist of the filled core holds 236943 resistors with Magic's extresist tolerance
       at 1e-6 and at 1, so no extraction setting shortens it. The bottom-plate strips and the
       bus shield drawn for density doubled the rc extraction (14 to 30.5 minutes).
     - serious
     - Shapes drawn for density are as few and as coarse as the rules allow, and the rc
       extraction time is reported with every layout change.
     - Not built yet. The strips and the shield stand as drawn at commit e9fc12b, and
       ``plan:review:K2`` in ``signoff/pending`` stands for the row. The rc extraction times
       of 4ff5ef9 and e9fc12b are in ``doc/core_layout.md``.
   * - K3
     - The core takes 99.1 % of the kit's MIM figure a chip, so the next release's interpolator
       and the rest of the transmit chain have almost none.
     - medium
     - The next release's blocks use no MIM, or the PA gives some back. The tool reports what a
       design leaves as mim_left_um2 (``doc/sizing.md``).
     - ``tests/sizing.test`` mim-1.6 (mim_left_um2 and mim_core_um2 sum to the kit's 174800 um2).
   * - C1
     - ``.ci/run`` ran past CI's 7200 s on commit 83ba1b3. Run on two cores of this machine
       (``taskset -c 0,1``, same commit), make test took 47.9 minutes on one core, sizing.test 26
       of them, and psat took 16.2, 21.3 and 15.1 minutes at tt, ss_hot_low and ff_cold_high; the
       core's quarter_cascode_w fault ran those three again after the spec check, on one core.
     - serious
     - Test files run two at a time, sizing.test first. quarter_cascode_w moves to pa_unit in
       CI (DR8). The table lookup bisects (the tool on
       the committed design 185 to 154 s, three runs side by side, same files written). The spec
       check is not cut: its cost follows the 7498 extracted devices of H3.
     - ``.ci/run`` on a clean clone; the two-core times in the commit message that added this row.
