* Stand-in DC-block arrays of kit devices, for the second simulation of the cmim_blocks bench
* cb2 and cbd are 8 and cb3 6 cap_cmim units of 40 x 40 um, as the sizing gives them, top plate (PLUS) first.

.subckt cmim_blocks cb2p cb2m cbdp cbdm cb3p cb3m vss
Xcb2_1 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_2 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_3 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_4 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_5 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_6 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_7 cb2p cb2m cap_cmim w=40u l=40u
Xcb2_8 cb2p cb2m cap_cmim w=40u l=40u
Xcbd_1 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_2 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_3 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_4 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_5 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_6 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_7 cbdp cbdm cap_cmim w=40u l=40u
Xcbd_8 cbdp cbdm cap_cmim w=40u l=40u
Xcb3_1 cb3p cb3m cap_cmim w=40u l=40u
Xcb3_2 cb3p cb3m cap_cmim w=40u l=40u
Xcb3_3 cb3p cb3m cap_cmim w=40u l=40u
Xcb3_4 cb3p cb3m cap_cmim w=40u l=40u
Xcb3_5 cb3p cb3m cap_cmim w=40u l=40u
Xcb3_6 cb3p cb3m cap_cmim w=40u l=40u
.ends cmim_blocks
