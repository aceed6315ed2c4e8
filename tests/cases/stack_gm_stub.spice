* Stand-in for pa_stack in the stack deck's hand check: 10 mA at the carrier out of each drain in
* antiphase, beside the 1.4 pF of drain that the deck's tank takes in
.subckt pa_stack INP INN DP DN CG VSS
idp DP VSS dc 0 sin(0 10m 2.4e9)
idn DN VSS dc 0 sin(0 -10m 2.4e9)
cdp DP VSS 1.4p
cdn DN VSS 1.4p
rin INP INN 1k
.ends
