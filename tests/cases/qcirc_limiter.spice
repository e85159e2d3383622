* Tanh limiter from port 1 to port 2: v(p2) = 1.5 x 0.12 V tanh(v(p1) / 0.12 V) into 50 ohm, every port matched
.subckt qcirc P1 P2 P3 VDD VSS IREF
RIN p1 vss 50
BOUT out vss V = 2 * 1.5 * 0.12 * tanh(v(p1, vss) / 0.12)
ROUT out p2 50
R3 p3 vss 50
RIREF iref vss 10k
.ends
