* Test case for sizing/core_cac.tcl: pa_core without its IBIAS port
.subckt pa_core INP INN EN1 EN2 EN3 EN4 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VDD VSS
C1 DP1 VSS 1p
.ends
