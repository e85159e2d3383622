* qcirc: S-parameters from 0.1 to 20 GHz for the stability factor
.param iref = 100u

XDUT p1 p2 p3 vdd 0 iref qcirc

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* Terminate every port in 50 ohm at 0 V
VP1 p1 0 DC 0 AC 1 portnum 1 z0 50
VP2 p2 0 DC 0 AC 1 portnum 2 z0 50
VP3 p3 0 DC 0 AC 1 portnum 3 z0 50

.control
set num_threads=1
set filetype=ascii
* End the log sweep at its first point past 20 GHz
sp dec 50 0.1e9 21e9
write stab.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
