Design review of the PA core
============================

The plan was read against the specification before any design work, and again later. Each row
below is a failing case that was found by hand calculation or a short simulation, with what we do
about it and the test or run that covers it. Where that test does not exist yet, the row says so
and ``signoff/pending`` carries a ``plan:`` row for it. Rows DR1 to DR11 came from the first
reading, and rows R1 to R3 from a second reading of the plan, which was checked by simulation
where a block of ours already existed.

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
     - Not built yet: core schematic study at the three CI corners and the hand check of
       Zth_off (``plan:review:DR1``).
   * - DR2
     - With L1 resonating the device capacitance alone, L1 is near 34 nH or the drain load has
       a power factor near 0.63, giving about 26 % drain efficiency and 17 dBm at ss_hot_low.
     - serious
     - A fixed Ct on each drain, the tank tuned for a real drain admittance at 4 on, L1 from
       Re(Y) and W from 2 Vpk abs(Y).
     - Not built yet: hand check of Pout and drain efficiency against the schematic
       (``plan:review:DR2``). Steps 1 to 4 of the tool exist and size W from Re(Y) today.
   * - DR3
     - Con is mostly MIM (x 0.9 to x 1.1 over corners) plus 3 to 6 % from extraction. A primary
       loop Q near 10 loses 10 % of Zth_on at 5 % detuning, and the gain change reaches about
       2 dB at ss_hot_low.
     - serious
     - Ct, Cx and the switch are one fixed point with Cwire from the first extraction, and the
       tool must hold 1 dB of gain change at Con x 0.88 and x 1.12.
     - Cwire is read from pa_unit's extraction (``make cwire``). The spread prediction and the
       extracted corners are not built yet (``plan:review:DR3``).
   * - DR4
     - A damping resistor in series with the bypass leaves about 5 ohm at 2 fcarrier on the
       centre taps, so 0.5 to 1 V of ripple reaches the drains and costs 3 to 6 dB.
     - serious
     - Bypass with no series resistance, sized for less than 50 mV of ripple, and a separate RC
       damping branch.
     - The tool sizes the unit bypass from the second-harmonic current at the worst corner and
       the bcs MIM value (``tests/sizing.test``). The psat bench's ripple_ct_mv and the hand
       check are not built yet (``plan:review:DR4``).
   * - DR5
     - A switch from the drain to X conducts near every drain trough in the on state and cannot
       turn on in the off state, so Cx is never switched and the gain change returns to 6 dB.
     - serious
     - Cx from the drain to X, the hv switch from X to VSS with its gate on ENB, and X biased
       from EN through a high-value resistor.
     - Not built yet: netlist-writer topology test and the switch current at ff_cold_high
       (``plan:review:DR5``).
   * - DR6
     - In the 2-on state the off unit's m2 holds the whole drain swing with its gate at VSS,
       1.7 to 1.8 V of VDS and VGD at ff_cold_high, and no figure measured it.
     - serious
     - The off network shorts the off drain. The psat bench prints vds_peak_off_v and
       vgd_peak_off_v, held at 1.5 V by goals.
     - Not built yet: the goals in ``signoff/pa_core.toml`` (``plan:review:DR6``).
   * - DR7
     - The hv switch needs about 1 ohm for a branch Q of 20, so it is thousands of um wide and its
       own capacitance (0.7 to 0.9 Cx) in series with Cx detunes the on tank.
     - serious
     - Cx and the switch width are sized together from the hv table, and the tool stops when no
       width fits.
     - Not built yet: the feasibility-bound test of the tool (``plan:review:DR7``).
   * - DR8
     - A stacked leaf with one finger width can't draw m2 at W/4 beside m1 at W, so the
       quarter_cascode_w fault would fail LVS or test a quartered unit.
     - serious
     - Two width keys, and the stacked leaf steps the shared junction when they differ.
     - ``tests/layout.test`` reads m2's width from the extracted netlist of a stacked device
       with unequal widths. The fault itself is not built yet (``plan:fault:quarter_cascode_w``).
   * - DR9
     - At 3 minutes an extracted transient, the benches and faults pass the 60-minute CI budget
       before build and tests, and a 10 MHz two-tone needs 15,000 points.
     - serious
     - gain by .ac on the extracted netlist, the two-tone at 2.36 and 2.44 GHz, and transient
       point counts fixed from the first timed extracted psat run.
     - Not built yet: the timed run (``plan:review:DR9``).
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
     - Not built yet: the vds_peak stretch row of the psat bench (``plan:review:DR11``).
   * - R1
     - A primary split in two halves coupled at 0.99, each half carrying wLh/Q, has a
       differential Q of 19.9, not 10, so every bench would flatter efficiency and gain change.
       ``tests/cases/primary_q_split.sp`` (L1 = 1.3 nH) printed primary_q = 19.9.
     - serious
     - The combiner template puts R1/2 in each half, with R1 = wL1/qwind from the whole
       differential primary inductance, and an .ac test of the template expects qwind.
     - Not built yet: the combiner template and its test (``plan:case:split_primary_q``).
   * - R2
     - With drive present, an EN edge can take the cascode gate to VSS before the off switch
       conducts (about 2.3 V drain to gate on m2), and a rising EN leaves X below VSS for many
       carrier periods while it recharges through its resistor.
     - serious
     - The port tables will state that RF drive is off from before each EN edge until X settles,
       unless an edge sequence that is safe under drive is designed. An EN-edge transient holds
       VDS, VGD and X.
     - Not built yet: the driver, the off-state branch and the EN-edge bench
       (``plan:case:en_edges_under_drive``).
   * - R3
     - Three units on and one off is a legal state, and the off unit's swing grows with the load
       current, so its m2 may see about 1.62 V where the 2-on run shows 1.5 V. Stress on on
       units while others are off is not reported either.
     - serious
     - The saturated stress run covers 1, 2, 3 and 4 units on and reports the largest VDS and
       VGD over all units, on and off, against the same 1.5 V goals.
     - Not built yet: the psat bench (``plan:case:stress_every_state``).
