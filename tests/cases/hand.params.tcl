design design/pa_core.tcl
vbias_v 0.46
iq_pred_ma 49.14
gain_change_db 0
gain_change_low_db 0.42
gain_change_high_db 0.28
zth_off_re_ohm 7.8
zth_off_im_ohm 9.42
predict {
    tt {pout_4on_dbm 22.05 de_4on_pct 30.68 iq_ma 49.14 ripple_ct_mv 47.33 vds_peak_all_3on_v 1.48 vgd_peak_all_3on_v 1.46 vsw_peak_3on_v 1.31}
    ss_hot_low {pout_4on_dbm 21.49 de_4on_pct 29.62 iq_ma 49.14 ripple_ct_mv 45.1}
}
