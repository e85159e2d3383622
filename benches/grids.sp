* resistor_grids: resistance of every grid, wiring included
.param vdrive = 0.1

XDUT rup1 rup2 rin1 rin2 rd1 rd2 0 resistor_grids

* Drive pin 1 of each grid and return pin 2 through an ammeter
VRUP rup1 0 DC {vdrive}
VSENSE_RUP rup2 0 DC 0
VRIN rin1 0 DC {vdrive}
VSENSE_RIN rin2 0 DC 0
VRD rd1 0 DC {vdrive}
VSENSE_RD rd2 0 DC 0

.control
set num_threads=1
set filetype=ascii
op
write grids_op.raw
.endc
.end
