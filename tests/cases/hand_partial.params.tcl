design design/pa_core.tcl
vbias_v 0.46
iq_pred_ma 49.14
gain_change_db 0
zth_off_re_ohm 7.8
zth_off_im_ohm 9.42
predict {
    tt {pout_4on_dbm 22.05 iq_ma 49.14}
}
