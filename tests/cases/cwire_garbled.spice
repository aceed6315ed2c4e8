* A capacitor whose value can't be read
.subckt pair DP DN VSS
Cw0 DP VSS 1f
Cw1 DN VSS 1..5f
.ends pair
