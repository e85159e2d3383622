* qcirc: supply current and HBT collector-emitter voltages without signal
.param iref = 100u

XDUT p1 p2 p3 vdd 0 iref qcirc

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* End every port in 50 ohm at 0 V
RP1 p1 0 50
RP2 p2 0 50
RP3 p3 0 50

* List every device with its nodes beside the operating point
.control
set num_threads=1
set filetype=ascii
op
write dc.raw all
listing expand > dc_listing.txt
.endc
.end
