* cmim_blocks: capacitance of every DC-block array, wiring included

XDUT cb2p cb2m cbdp cbdm cb3p cb3m 0 cmim_blocks

* Drive each top plate and return each bottom plate through an ammeter
VCB2 cb2p 0 DC 0 AC 1
VSENSE_CB2 cb2m 0 DC 0
VCBD cbdp 0 DC 0 AC 0
VSENSE_CBD cbdm 0 DC 0
VCB3 cb3p 0 DC 0 AC 0
VSENSE_CB3 cb3m 0 DC 0

* Drive one array at a time, so each ammeter sees its own array only
.control
set num_threads=1
set filetype=ascii
ac lin 1 10meg 10meg
write cmim_blocks_cb2.raw
alter @vcb2[acmag] = 0
alter @vcbd[acmag] = 1
ac lin 1 10meg 10meg
write cmim_blocks_cbd.raw
alter @vcbd[acmag] = 0
alter @vcb3[acmag] = 1
ac lin 1 10meg 10meg
write cmim_blocks_cb3.raw
.endc
.end
