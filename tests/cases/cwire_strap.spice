.subckt cwire_strap DP VSS
.ends cwire_strap
