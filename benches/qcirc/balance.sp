* qcirc: balance error between node 2 and the dummy-side sense node
.param iref = 100u

XDUT p1 p2 p3 vdd 0 iref qcirc

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* Drive port 1 with a 1 V incident wave and end ports 2 and 3 in 50 ohm
VS1 s1 0 DC 0 AC 2
RS1 s1 p1 50
VS2 s2 0 DC 0 AC 0
RS2 s2 p2 50
VS3 s3 0 DC 0 AC 0
RS3 s3 p3 50

* Probe both sense nodes, then drive port 2 alone for S22
.control
set num_threads=1
set filetype=ascii
ac lin 49 1.5e9 2.7e9
write balance_p1.raw v(xdut.node2) v(xdut.noded)
alter vs1 acmag = 0
alter vs2 acmag = 2
ac lin 49 1.5e9 2.7e9
write balance_p2.raw v(s2) v(p2)
.endc
.end
