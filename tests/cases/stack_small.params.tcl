# Small stacked pair for tests/layout.test: m2 four times narrower than m1
l_um 0.13
nf 4
m1_wf_um 2
m2_wf_um 0.5
m1_w_um 8
m2_w_um 2
straps {
    drain {i_ma 1.0 contacts 2 via1 2 via2 2 via3 2 via4 2 topvia1 1 topvia2 1 metal1_um 1.0 metal2_um 0.5 metal3_um 0.5 metal4_um 0.5 metal5_um 0.5 topmetal1_um 0.07 topmetal2_um 0.07}
    drain_strip {i_ma 0.5 contacts 1 via1 1 via2 1 via3 1 via4 1 topvia1 1 topvia2 1 metal1_um 0.5 metal2_um 0.25 metal3_um 0.25 metal4_um 0.25 metal5_um 0.25 topmetal1_um 0.04 topmetal2_um 0.04}
    source {i_ma 2.0 contacts 7 via1 5 via2 5 via3 5 via4 5 topvia1 2 topvia2 1 metal1_um 2.0 metal2_um 1.0 metal3_um 1.0 metal4_um 1.0 metal5_um 1.0 topmetal1_um 0.14 topmetal2_um 0.13}
    source_strip {i_ma 0.5 contacts 2 via1 2 via2 2 via3 2 via4 2 topvia1 1 topvia2 1 metal1_um 0.5 metal2_um 0.25 metal3_um 0.25 metal4_um 0.25 metal5_um 0.25 topmetal1_um 0.04 topmetal2_um 0.04}
}
