# sg13_hv_nmos table cut off after the vds_off_v line, ahead of the corners
kit ihp-sg13g2
device sg13_hv_nmos
l_um 0.45
wf_char_um 10
wf_range_um {0.30 10}
fcarrier_hz 2.4e9
vds_off_v {0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4}
