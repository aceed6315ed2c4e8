# Parameter file cut off inside the strap table
l_um 0.13
nf 4
m1_wf_um 2
m2_wf_um 0.5
m1_w_um 8
m2_w_um 2
bypass_tiles 1
bypass_rows 1
bypass_fingers 2
bypass_wf_um 2
bypass_gate_l_um 1
straps {
    drain {i_ma 1.0 contacts 2 via1 2
