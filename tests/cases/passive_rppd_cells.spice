* Stand-in rppd array of kit devices, for the hand calculation of the resistor bench
* Every rppd unit is 1 x 4 um. The subcircuit takes the resistor array's name and ports, so the rsil bench runs it.

.subckt rsil_array a1 a2 b1 b2 c1 c2 d1 d2 vss
XRA a1 a2 vss rppd w=1u l=4u b=0
XRB b1 b2 vss rppd w=1u l=4u b=0
XRC c1 c2 vss rppd w=1u l=4u b=0
XRD d1 d2 vss rppd w=1u l=4u b=0
.ends
