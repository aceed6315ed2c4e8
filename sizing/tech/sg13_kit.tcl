# Kit figures copied from the SG13G2 process specification (Rev. 1.2, section 2.15, maximum current
# densities for 11 years at 105 C), the layout rules (Rev. 0.4, section 6.11, MIM) and the kit's
# ngspice cornerCAP.lib and capacitors_mod.lib (MIM area capacitance, its bcs and wcs factors and
# the series resistance of one cap_cmim). The MIM area a chip is the recommended Mim_gR of the kit's
# rule values (sg13g2_tech_default.json), and the largest plate side is Slt_i_w (35 um, the widest
# metal without slits) less twice Mim_c (0.6 um), since a MIM plate can take no slit (Slt.e1).
kit ihp-sg13g2
em {
    contact_ma 0.3
    via_ma 0.4
    topvia1_ma 1.4
    topvia2_ma 10
    metal1_ma_per_um 1
    metal_ma_per_um 2
    topmetal1_ma_per_um 15
    topmetal2_ma_per_um 16
}
mim {
    area_ff_per_um2 1.5
    fringe_ff_per_um 0.04
    factor_bcs 0.9
    factor_wcs 1.1
    min_area_um2 1.3
    max_area_um2 5625
    gr_max_um2 174800
    plate_max_um 33.8
    min_side_um 1.14
    series_ohm 0.055
}
# Thin-oxide NMOS capacitor rows with the gate at vdd, from sizing/tech/moscap.sp at tt (area and edge
# capacitance), ss_hot_low against tt (least factor) and ss_hot_low (channel sheet resistance,
# the largest of the three CI corners)
moscap {
    device sg13_lv_nmos
    area_ff_per_um2 12.637
    edge_ff_per_um -0.050
    factor_least 0.953
    channel_ohm_sq 3995
}
# rppd from the kit's resistors_mod.lib and cornerRES.lib (sheet, head and width offset) and the
# layout rules (Rev. 0.4, section 6.3: Rppd.a width and Rppd.e length)
rppd {
    sheet_ohm 260
    head_ohm_um 35
    dw_um 0.006
    min_w_um 0.5
    min_l_um 0.5
}
# Wire sheet resistance (ohm a square) and cut resistance (ohm a cut), typical, from the kit's
# Magic extraction rules (ihp-sg13g2-extract.tech), which signoff's rc extraction uses
wire {
    m1_ohm_sq 0.110
    m2_ohm_sq 0.088
    m3_ohm_sq 0.088
    m4_ohm_sq 0.088
    m5_ohm_sq 0.088
    m6_ohm_sq 0.018
    m7_ohm_sq 0.011
    pc_ohm 15
    via1_ohm 9
    via2_ohm 9
    via3_ohm 9
    via4_ohm 9
    via5_ohm 2.2
    via6_ohm 1.1
}
