* rsil_array: resistance of every unit, wiring included
.include $ROOT/build/sizes.spice
.param vdrive = 0.1

XDUT a1 a2 b1 b2 c1 c2 d1 d2 0 rsil_array

* Drive pin 1 of each group and return pin 2 through an ammeter
VA a1 0 DC {vdrive}
VSENSE_A a2 0 DC 0
VB b1 0 DC {vdrive}
VSENSE_B b2 0 DC 0
VC c1 0 DC {vdrive}
VSENSE_C c2 0 DC 0
VD d1 0 DC {vdrive}
VSENSE_D d2 0 DC 0

.control
set num_threads=1
set filetype=ascii
op
write rsil_op.raw
.endc
.end
