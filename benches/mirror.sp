* hv_mirror: output current error at a held output voltage
.include $ROOT/build/sizes.spice
.param iref = 100u

XDUT ref out 0 hv_mirror

* Feed the reference current through an ammeter
IREF 0 feed DC {iref}
VREF feed ref DC 0

* Hold the output at vout through an ammeter
VOUT out 0 DC {vout}

.control
set num_threads=1
set filetype=ascii
op
write mirror_op.raw
.endc
.end
