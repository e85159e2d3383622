* Known three-port: nine S-parameters of unequal magnitude, with the block's two sense nodes
.subckt qcirc P1 P2 P3 VDD VSS IREF

* Port 1 input
R11 p1 vss 120
C11 p1 vss 0.4p

* Port 2 branch, sensed at node2
G2 node2 vss p1 vss -0.016
R2 node2 vss 200
C2 node2 vss 0.6p
RS2 node2 p2 15

* Dummy branch in antiphase, sensed at noded
GD noded vss p1 vss 0.0145
RD noded vss 60
CD noded vss 0.35p

* Combiner into port 3
G3A p3 vss node2 vss -0.012
G3B p3 vss noded vss -0.012
R33 p3 vss 200

* Reverse paths
R12 p1 p2 250
G13 p1 vss p3 vss 0.004
G23 p2 vss p3 vss -0.006

RIREF iref vss 10k
.ends
