* No capacitor touches DN
.subckt pair DP DN VSS
Cw0 DP VSS 1f
.ends pair
