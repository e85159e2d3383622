* Matched resistive attenuator: a star of three 50/3 ohm arms, 6.02 dB from every port to every other
.subckt qcirc P1 P2 P3 VDD VSS IREF
R1 p1 star 16.6666667
R2 p2 star 16.6666667
R3 p3 star 16.6666667
RIREF iref vss 10k
.ends
