* Stand-in passive arrays of kit devices, for the hand calculation of the passive benches
* Every rsil unit is 2 x 10 um and every cap_cmim unit 20 x 20 um.

.subckt rsil_array a1 a2 b1 b2 c1 c2 d1 d2 vss
XRA a1 a2 vss rsil w=2u l=10u b=0 m=1
XRB b1 b2 vss rsil w=2u l=10u b=0 m=1
XRC c1 c2 vss rsil w=2u l=10u b=0 m=1
XRD d1 d2 vss rsil w=2u l=10u b=0 m=1
.ends

.subckt cmim_array a1 a2 b1 b2 vss
XCA1 a1 a2 cap_cmim w=20u l=20u m=1
XCA2 a1 a2 cap_cmim w=20u l=20u m=1
XCB1 b1 b2 cap_cmim w=20u l=20u m=1
XCB2 b1 b2 cap_cmim w=20u l=20u m=1
XCB3 b1 b2 cap_cmim w=20u l=20u m=1
XCB4 b1 b2 cap_cmim w=20u l=20u m=1
.ends
