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
C {iopin.sym} -400 -180 0 0 {name=p4 lab=C1}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=C2}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=D1}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=D2}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RA1 w="tcleval([set rsil_array_width]u)" l="tcleval([set rsil_array_length]u)" model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRA1_1 lab=A1}
C {lab_pin.sym} 0 30 0 0 {name=lRA1_2 lab=A2}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RB1 w="tcleval([set rsil_array_width]u)" l="tcleval([set rsil_array_length]u)" model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lRB1_1 lab=B1}
C {lab_pin.sym} 200 30 0 0 {name=lRB1_2 lab=B2}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RC1 w="tcleval([set rsil_array_width]u)" l="tcleval([set rsil_array_length]u)" model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=lRC1_1 lab=C1}
C {lab_pin.sym} 400 30 0 0 {name=lRC1_2 lab=C2}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=RD1 w="tcleval([set rsil_array_width]u)" l="tcleval([set rsil_array_length]u)" model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=lRD1_1 lab=D1}
C {lab_pin.sym} 600 30 0 0 {name=lRD1_2 lab=D2}
