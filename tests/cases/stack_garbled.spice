* Extracted netlist whose second device has no readable width
.subckt stack_small INP INN DP DN CG VDD VSS
X1 VSS INP net_3 VSS sg13_lv_nmos ad=0.76p pd=4.76u as=0.2475p ps=2.3u w=2u l=0.13u
X2 net_3 CG DP VSS sg13_lv_nmos ad=0.2475p pd=2.3u as=95f ps=0.88u w=u0.5 l=0.13u
.ends stack_small
