# sg13_hv_nmos table in which the ss_hot_low coff_ff_per_um entry at VDS = 0.9 V reads 0.23553x
kit ihp-sg13g2
device sg13_hv_nmos
l_um 0.45
wf_char_um 10
wf_range_um {0.30 10}
fcarrier_hz 2.4e9
vds_off_v {0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4}
corners {
    tt {process tt vdd_v 1.2 temp_c 27
        ron_ohm_um 4863.4
        ron_rf_ohm_um 4514.1
        cdd_on_ff_per_um 0.40266
        coff_ff_per_um {0.2489 0.24229 0.23636 0.23085 0.22569 0.22085 0.21633 0.21213 0.2082}
        goff_us_per_um {0.91688 0.87307 0.83276 0.79404 0.75731 0.72301 0.69132 0.66222 0.63558}}
    ss_hot_low {process ss vdd_v 1.14 temp_c 85
        ron_ohm_um 8023.4
        ron_rf_ohm_um 7301.2
        cdd_on_ff_per_um 0.39805
        coff_ff_per_um {0.25486 0.24739 0.24113 0.23553x 0.23037 0.22558 0.22111 0.21695 0.21307}
        goff_us_per_um {0.9077 0.86351 0.82499 0.7887 0.75435 0.72207 0.692 0.66415 0.63844}}
    ff_cold_high {process ff vdd_v 1.26 temp_c -40
        ron_ohm_um 2872.1
        ron_rf_ohm_um 2701.8
        cdd_on_ff_per_um 0.40887
        coff_ff_per_um {0.24481 0.23865 0.23278 0.22715 0.22182 0.21683 0.21219 0.20788 0.20388}
        goff_us_per_um {0.92674 0.88188 0.8386 0.79654 0.75689 0.72032 0.68697 0.65671 0.62925}}
}
