* Combiner model, written into build/sizing/combiner.spice by sizing/size.tcl
* Four winding pairs whose secondaries are in series with the series capacitance and the load.
* Each primary is two halves of l1h coupled at khalf, each carrying half of R1 = w L1 / qwind,
* so the whole differential primary has the Q of qwind. kcoup, qwind, fcarrier and rload are the
* corner's parameters. @NAME@ fields are filled by the tool.
.param comb_l1 = @L1@
.param comb_l2 = @L2@
.param comb_khalf = @KHALF@
.param comb_l1h = {comb_l1 / (2 * (1 + comb_khalf))}
.param comb_r1 = {6.283185307179586 * fcarrier * comb_l1 / qwind}
.param comb_r2 = {6.283185307179586 * fcarrier * comb_l2 / qwind}

.subckt comb_winding P N CT S1 S2
lp1 P P1 {comb_l1h}
rp1 P1 CT {comb_r1 / 2}
lp2 CT N1 {comb_l1h}
rp2 N1 N {comb_r1 / 2}
ls S1 S3 {comb_l2}
rs S3 S2 {comb_r2}
kps1 lp1 ls {kcoup}
kps2 lp2 ls {kcoup}
kpp lp1 lp2 {comb_khalf}
.ends comb_winding

.subckt combiner D1P D1N D2P D2N D3P D3N D4P D4N CT OUT
@STRING@
rload OUT 0 {rload}
.ends combiner
