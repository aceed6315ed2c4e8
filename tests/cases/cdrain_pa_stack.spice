* One finger pair a side and one bypass unit, for tests/cdrain.test
.subckt pa_stack INP INN DP DN CG VDD VSS
xm1p_1 jp_1 INP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.575p as=1.9p pd=5.23u ps=10.76u
xm2p_1 DP CG jp_1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=0.575p pd=5.38u ps=5.23u
xm1n_1 jn_1 INN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.575p as=1.9p pd=5.23u ps=10.76u
xm2n_1 DN CG jn_1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=0.575p pd=5.38u ps=5.23u
xcb_1 VDD VSS cap_cmim w=50u
+ l=50u
.ends pa_stack
