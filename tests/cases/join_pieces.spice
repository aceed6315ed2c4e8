* Written for tests/study.test: INP in three pieces and VSS in two, as an rc extraction names them
.subckt pa_core INP VSS
R0 INP INP__1 0.5
R1 INP__1 INP__2 0.25
R2 INP__2 g1 0.1
C0 INP__1 VSS 1f
C1 INP__2 INP 2f
R3 VSS VSS__1 0.3
X0 d g1 VSS__1 VSS__1 sg13_lv_nmos w=1u
+ l=0.13u
.ends
