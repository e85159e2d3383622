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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w="tcleval([set cmim_array_unit]u)" l="tcleval([set cmim_array_unit]u)" m="tcleval($cmim_array_units_A)" spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=lCA_0 lab=A1}
C {lab_pin.sym} 0 30 0 1 {name=lCA_1 lab=A2}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB model=cap_cmim w="tcleval([set cmim_array_unit]u)" l="tcleval([set cmim_array_unit]u)" m="tcleval($cmim_array_units_B)" spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=lCB_0 lab=B1}
C {lab_pin.sym} 200 30 0 1 {name=lCB_1 lab=B2}
