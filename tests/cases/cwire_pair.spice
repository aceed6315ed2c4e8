* Drain pieces with known wiring capacitance: DP 3 fF, DN 5 fF, 1 fF of it between them
.subckt pair DP DN VSS
Cw0 DP VSS 1f
Cw1 DP__2 VSS 1e-15
Cw2 DP DN 1e-15
Cw3 DN__a7 VSS 4f
Cw4 DP DP__2 9f
Cw5 VSS untied 2f
.ends pair
