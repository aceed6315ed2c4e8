# Parameter file cut off inside the strap table
l_um 0.13
nf 4
m1_wf_um 2
m2_wf_um 0.5
m1_w_um 8
m2_w_um 2
bypass_count 1
bypass_w_um 10
bypass_l_um 10
straps {
    drain {i_ma 1.0 contacts 2 via1 2
