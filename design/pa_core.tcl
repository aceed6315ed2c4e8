# PA core design point, read by sizing/size.tcl
kit ihp-sg13g2
vdd_v 1.2
rload_ohm 50
units 4
fcarrier_hz 2.4e9
jbias_ua_per_um 5
vdrive_v 0.6
rdrive_ohm 5
# At tt, with the gates driven through rdrive and the DC block. The tool stops on higher targets
# at this ripple, on the MIM or the power-factor bound.
psat_target_dbm 21.7
kcoup 0.7
qwind 10
knee_fraction 0.2
l_um 0.13
finger_w_um 10
m2_w_ratio 1
# The unit bypass is cap_cmim plates of mim_unit_um, as many as hold the ripple at the worst
# corner, and the MIM of the core must stay inside the kit's recommended area.
ripple_max_mv 110
mim_unit_um 33.8
bypass_bulk_pf 0
# NMOS decoupling tiles of decap_rows rows. The bypass and the cascode gates take 2 um gates,
# whose channel resistance puts the bypass Q near 3 at 2 fcarrier; the damping capacitor only
# works near the feed resonance, so its longer gates keep the device count down.
decap_wf_um 10
decap_rows 4
bypass_gate_l_um 2
bypass_fingers 20
damp_gate_l_um 8
damp_fingers 6
strap_margin 1.35
# Wiring capacitance of the drawn unit, from pa_core tiled at commit f0aa96d's point (1120 um a
# side, switch 4980 um) and extracted with parasitics c (signoff extract): the capacitance that
# touches DP1 less its 132.3 fF to XP (sizing/cwire.tcl), and that of XP, mostly the switch's
# drain sheet over its source wiring. The tool scales them with the stack and the switch width.
# Together they give 1360 fF more on-state drain capacitance; the .ac of DP1 with unit 1 on gives
# 1377.5 fF more, extracted against schematic.
cwire_ff 629.8
cwire_width_um 1120
xwire_ff 1192.2
xwire_width_um 4980
# Wiring of pa_stack alone, which make check-cdrain holds the extracted stack to: printed by
# make check-cdrain on the stack tiled for 96 fingers of 10 um, 960 um a side (working tree on top
# of commit 7fa9f05; signoff extract, parasitics rc, tt), DN 1282.8 fF less 853.9 fF.
cwire_stack_ff 428.9
cwire_stack_width_um 960
# Schematic drain capacitance per um of m2, drawn junctions, from the same run: on (CG at VDD)
# 853.9 fF, off (CG at VSS, the same deck with vcg at 0) 659.0 fF. The stack's conductance per um,
# the real part of a differential .ac of pa_stack at 114 fingers with the inputs at the tt gate
# bias of 0.464 V: 0.472 mS on and 3.6 uS off between DP and DN.
cdrain_on_ff_per_um 0.8895
cdrain_off_ff_per_um 0.6865
gdrain_on_us_per_um 0.829
gdrain_off_us_per_um 0.0063
# COMBINER AND OFF BRANCH
khalf 0.99
con_spread 0.12
gain_change_target_db 0.5
pf_min 0.85
z_tolerance 0.08
off_swing_max_v 0.19
# Drain-source and drain-gate voltage of every device in every state that the tool reports past
stress_max_v 1.5
x_swing_max 0.8
string_v_max 12
branch_q_min 3
ratio_min 0.8
ct_min_pf 0.1
switch_device sg13_lv_nmos
cx_device cap_cmim
cx_row_fingers 20
x_bias_v 0.5
sw_finger_w_um 10
# 5000 um held no network once the drawn branch's wiring at X was known
sw_w_max_um 5500
cser_split 1
bleed_kohm 50
# SUPPLY, BIAS AND DRIVER
cg_decouple_pf 10
lfeed_nh 0.25
rfeed_ohm 0.05
damping_ratio_max 8
overshoot_max_mv 90
ibias_ua 100
gate_feed_kohm 5
x_divider_kohm 40
x_feed_kohm 20
rppd_narrow_um 0.5
rppd_wide_um 20
inv_wn_um 2
inv_wp_um 4
cblock_pf 100
# WIRING
# Effective series resistance of one side's drawn gate path, port to taps (sizing/gatepath.tcl):
# behind the 5 ohm source each ohm costs about 0.43 dB of gate swing (design review m3)
rgate_max_ohm 0.25
