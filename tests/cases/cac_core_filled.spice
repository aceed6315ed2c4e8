* Test case for sizing/core_cac.tcl: cac_core_bare.spice with 100 fF more on DP1 and 50 fF more on INP
.subckt pa_core INP INN IBIAS EN1 EN2 EN3 EN4 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VDD VSS
C1 DP1 VSS 1.1p
C2 INP VSS 2.05p
C3 INP DP1 10f
.ends
