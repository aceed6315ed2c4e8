# PA core design point, read by sizing/size.tcl
kit ihp-sg13g2
vdd_v 1.2
rload_ohm 50
units 4
fcarrier_hz 2.4e9
jbias_ua_per_um 8
vdrive_v 0.6
rdrive_ohm 5
psat_target_dbm 21.5
kcoup 0.7
qwind 10
knee_fraction 0.2
l_um 0.13
finger_w_um 5
m2_w_ratio 1
ripple_max_mv 50
mim_unit_um 50
strap_margin 1.35
# Drain wiring capacitance of pa_unit, the larger of DP and DN, printed by make cwire on the
# layout of commit 7611d54 (signoff extract, parasitics rc): DP 473.8 fF, DN 473.8 fF
cwire_ff 473.8
