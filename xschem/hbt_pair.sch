v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=CA}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=CB}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=BA}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=BB}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=E}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 20 -30 0 1 {name=lQA1_0 lab=CA}
C {lab_pin.sym} -20 0 0 0 {name=lQA1_1 lab=BA}
C {lab_pin.sym} 20 30 0 1 {name=lQA1_2 lab=E}
C {lab_pin.sym} 20 0 0 1 {name=lQA1_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 220 -30 0 1 {name=lQB1_0 lab=CB}
C {lab_pin.sym} 180 0 0 0 {name=lQB1_1 lab=BB}
C {lab_pin.sym} 220 30 0 1 {name=lQB1_2 lab=E}
C {lab_pin.sym} 220 0 0 1 {name=lQB1_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 420 -30 0 1 {name=lQB2_0 lab=CB}
C {lab_pin.sym} 380 0 0 0 {name=lQB2_1 lab=BB}
C {lab_pin.sym} 420 30 0 1 {name=lQB2_2 lab=E}
C {lab_pin.sym} 420 0 0 1 {name=lQB2_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 620 -30 0 1 {name=lQA2_0 lab=CA}
C {lab_pin.sym} 580 0 0 0 {name=lQA2_1 lab=BA}
C {lab_pin.sym} 620 30 0 1 {name=lQA2_2 lab=E}
C {lab_pin.sym} 620 0 0 1 {name=lQA2_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 20 170 0 1 {name=lQD1_0 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=lQD1_1 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=lQD1_2 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=lQD1_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 220 170 0 1 {name=lQD2_0 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=lQD2_1 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=lQD2_2 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=lQD2_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 420 170 0 1 {name=lQD3_0 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=lQD3_1 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=lQD3_2 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=lQD3_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx="tcleval($hbt_pair_nx)"}
C {lab_pin.sym} 620 170 0 1 {name=lQD4_0 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=lQD4_1 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=lQD4_2 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=lQD4_3 lab=VSS}
