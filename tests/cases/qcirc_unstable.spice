* Two-port with mu below 1 from about 0.3 to 6 GHz, and a stable path from port 2 to port 3
.subckt qcirc P1 P2 P3 VDD VSS IREF

* Port 1 to port 2 through a single pole, with capacitive feedback
R1 p1 vss 200
C1 p1 vss 0.1p
GX x vss p1 vss -0.01
RX x vss 100
CX x vss 0.5p
G21 p2 vss x vss 0.15
R2 p2 vss 300
C2 p2 vss 0.1p
CF p1 p2 0.12p

* Port 2 to port 3
G32 p3 vss p2 vss 0.005
R3 p3 vss 60

RIREF iref vss 10k
.ends
