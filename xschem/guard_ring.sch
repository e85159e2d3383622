v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=C}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=B}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=E}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx="tcleval($guard_ring_nx)"}
C {lab_pin.sym} 20 -30 0 1 {name=lQ1_0 lab=C}
C {lab_pin.sym} -20 0 0 0 {name=lQ1_1 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=lQ1_2 lab=E}
C {lab_pin.sym} 20 0 0 1 {name=lQ1_3 lab=VSS}
