* Ideal three-port: Y = G0 [[0,1,-1],[-1,0,1],[1,-1,0]], G0 = 1/50 S
.subckt qcirc P1 P2 P3 VDD VSS IREF
G12 p1 vss p2 vss 0.02
G13 p1 vss p3 vss -0.02
G21 p2 vss p1 vss -0.02
G23 p2 vss p3 vss 0.02
G31 p3 vss p1 vss 0.02
G32 p3 vss p2 vss -0.02
RIREF iref vss 10k
.ends
