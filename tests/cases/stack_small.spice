* Small stacked pair for tests/layout.test: nf = 4 a side, m1 2 um and m2 0.5 um a finger
.subckt stack_small INP INN DP DN CG VSS
xm1p_1 jp_1 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2p_1 DP CG jp_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p_2 jp_2 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2p_2 DP CG jp_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p_3 jp_3 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2p_3 DP CG jp_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p_4 jp_4 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2p_4 DP CG jp_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1n_1 jn_1 INN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2n_1 DN CG jn_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1n_2 jn_2 INN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2n_2 DN CG jn_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1n_3 jn_3 INN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2n_3 DN CG jn_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1n_4 jn_4 INN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm2n_4 DN CG jn_4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends stack_small
