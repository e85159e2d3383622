v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=ND}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=NG}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=NS}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=PG}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=PS}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l="tcleval([set hv_devices_length]u)" w="tcleval([expr $hv_devices_fingers*$hv_devices_finger_width]u)" ng="tcleval($hv_devices_fingers)" m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMN_0 lab=ND}
C {lab_pin.sym} -20 0 0 0 {name=lMN_1 lab=NG}
C {lab_pin.sym} 20 30 0 1 {name=lMN_2 lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=lMN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP l="tcleval([set hv_devices_length]u)" w="tcleval([expr $hv_devices_fingers*$hv_devices_finger_width]u)" ng="tcleval($hv_devices_fingers)" m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMP_0 lab=PS}
C {lab_pin.sym} 180 0 0 0 {name=lMP_1 lab=PG}
C {lab_pin.sym} 220 30 0 1 {name=lMP_2 lab=PD}
C {lab_pin.sym} 220 0 0 1 {name=lMP_3 lab=PB}
