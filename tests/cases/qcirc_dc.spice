* Two npn13G2 with their emitters held at emitter1 and emitter2, collectors on the supply, and a 150 ohm load
.subckt qcirc P1 P2 P3 VDD VSS IREF

* Hold each base 0.6 V above its emitter, so the collector currents stay below a microampere
XQ1 vdd base1 emitter1 vss npn13G2 Nx=1
VB1 base1 vss {emitter1 + 0.6}
VE1 emitter1 vss {emitter1}
XQ2 vdd base2 emitter2 vss npn13G2 Nx=2
VB2 base2 vss {emitter2 + 0.6}
VE2 emitter2 vss {emitter2}

RLOAD vdd vss 150
RIREF iref vss 10k
.ends
