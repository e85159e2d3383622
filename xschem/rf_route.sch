v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=IN}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=AGG_IN}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=AGG_OUT}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
