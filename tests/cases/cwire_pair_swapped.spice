* The same pieces with the nets exchanged: DP 5 fF, DN 3 fF
.subckt pair DP DN VSS
Cw0 DN VSS 1f
Cw1 DN__2 VSS 1e-15
Cw2 DN DP 1e-15
Cw3 DP__a7 VSS 4f
Cw4 DN DN__2 9f
Cw5 VSS untied 2f
.ends pair
