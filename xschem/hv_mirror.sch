v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=REF}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l="tcleval([set hv_mirror_length]u)" w="tcleval([expr $hv_mirror_fingers*$hv_mirror_finger_width]u)" ng="tcleval($hv_mirror_fingers)" m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMR_0 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=lMR_1 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=lMR_2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMR_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MO l="tcleval([set hv_mirror_length]u)" w="tcleval([expr $hv_mirror_ratio*$hv_mirror_fingers*$hv_mirror_finger_width]u)" ng="tcleval([expr $hv_mirror_ratio*$hv_mirror_fingers])" m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMO_0 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=lMO_1 lab=REF}
C {lab_pin.sym} 220 30 0 1 {name=lMO_2 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=lMO_3 lab=VSS}
