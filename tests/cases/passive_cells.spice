* Stand-in passive arrays of kit devices, for the hand calculation of the passive benches
* Every rsil unit is 2 x 10 um and every cap_cmim unit 20 x 20 um.

.subckt rsil_array a1 a2 b1 b2 c1 c2 d1 d2 vss
XRA a1 a2 vss rsil w=2u l=10u b=0
XRB b1 b2 vss rsil w=2u l=10u b=0
XRC c1 c2 vss rsil w=2u l=10u b=0
XRD d1 d2 vss rsil w=2u l=10u b=0
.ends

.subckt cmim_array a1 a2 b1 b2 vss
XCA1 a1 a2 cap_cmim w=20u l=20u
XCA2 a1 a2 cap_cmim w=20u l=20u
XCB1 b1 b2 cap_cmim w=20u l=20u
XCB2 b1 b2 cap_cmim w=20u l=20u
XCB3 b1 b2 cap_cmim w=20u l=20u
XCB4 b1 b2 cap_cmim w=20u l=20u
.ends
