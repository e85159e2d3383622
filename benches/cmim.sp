* cmim_array: capacitance of every group, wiring included
.include $ROOT/build/sizes.spice

XDUT a1 a2 b1 b2 0 cmim_array

* Drive each top plate and return each bottom plate through an ammeter
VA a1 0 DC 0 AC 1
VSENSE_A a2 0 DC 0
VB b1 0 DC 0 AC 0
VSENSE_B b2 0 DC 0

* Drive one group at a time, so the ammeter sees its own plates only
.control
set num_threads=1
set filetype=ascii
ac lin 1 10meg 10meg
write cmim_a.raw
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 10meg 10meg
write cmim_b.raw
.endc
.end
