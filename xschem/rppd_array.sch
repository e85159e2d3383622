v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=A1}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=A2}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=B1}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=B2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA1 w="tcleval([set rppd_array_width]u)" l="tcleval([set rppd_array_length]u)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRA1_1 lab=A1}
C {lab_pin.sym} 0 30 0 0 {name=lRA1_2 lab=A2}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RA2 w="tcleval([set rppd_array_width]u)" l="tcleval([set rppd_array_length]u)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=lRA2_1 lab=A1}
C {lab_pin.sym} 0 150 0 0 {name=lRA2_2 lab=A2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB1 w="tcleval([set rppd_array_width]u)" l="tcleval([set rppd_array_length]u)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lRB1_1 lab=B1}
C {lab_pin.sym} 200 30 0 0 {name=lRB1_2 lab=B2}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=RB2 w="tcleval([set rppd_array_width]u)" l="tcleval([set rppd_array_length]u)" model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=lRB2_1 lab=B1}
C {lab_pin.sym} 200 150 0 0 {name=lRB2_2 lab=B2}
