* Known signal path: matched ports, fixed gains, a balun and a balance off by 0.1, a transconductor of known share
.subckt qcirc P1 P2 P3 VDD VSS IREF

* Matched ports
R1 p1 vss 50
E2 drive2 vss p1 vss 1.6
RS2 drive2 p2 50
E3 drive3 vss p2 vss 2.2
RS3 drive3 p3 50

* Balun collectors, the CB side 0.9 of the CE side, the CE side behind 100 ohm and 0.2 pF
xbalun p1 vss qcirc_balun

* Sense nodes, node d 1.1 times node 2 in antiphase
EN2A node2 mid p1 vss 0.5
EN2B mid vss p2 vss 0.3
END noded vss node2 vss -1.1

* Transconductors into a combiner held at ground
xg1 noded combiner g1_emitter g2_emitter VDD VSS IREF pbias cbias qcirc_transconductor
xg2 node2 combiner g2_emitter g1_emitter VDD VSS IREF pbias cbias qcirc_transconductor
VCOMBINER combiner vss 0

RIREF iref vss 10k
.ends

.subckt qcirc_balun P1 VSS
ECB cb_collector VSS P1 VSS 0.9
ECE ce_drive VSS P1 VSS -1.0
RCE ce_drive ce_collector 100
CCE ce_collector VSS 0.2p
.ends

* Emitter follows IN exactly, its current is drawn from the fold, which the cascode shares with 1 kohm and 0.5 pF
.subckt qcirc_transconductor IN OUT EMITTER CROSS VDD VSS NBIAS PBIAS CBIAS
EIN inner VSS IN VSS 1
VSENSE inner EMITTER 0
XRreg_1 EMITTER VSS standin_degeneration
XRr2_1 EMITTER CROSS standin_cross
FCOLLECTOR fold VSS VSENSE 1
RFOLD VDD fold 1k
CFOLD fold VSS 0.5p
XMCASCODE OUT gate fold fold standin_cascode
RGATE gate VSS 1k
.ends

.subckt standin_degeneration A B
R1 A B 100
.ends

.subckt standin_cross A B
R1 A B 400
.ends

* 1/gm of 250 ohm from source to drain
.subckt standin_cascode D G S B
R1 S D 250
.ends
