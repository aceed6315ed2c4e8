* Test case for sizing/core_cac.tcl: an instance of a model with no known kit library
.subckt pa_core INP INN IBIAS EN1 EN2 EN3 EN4 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VDD VSS
X1 DP1 VSS nokit_cap w=1u l=1u
.ends
