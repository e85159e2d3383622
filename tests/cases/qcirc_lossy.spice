* Resistive three-port of unequal losses from port 1 to port 2 and from port 2 to port 3
.subckt qcirc P1 P2 P3 VDD VSS IREF
R1 p1 x 30
RX x vss 60
R2 x p2 20
R3 p2 p3 80
R4 p3 vss 150
RIREF iref vss 10k
.ends
