* qcirc: noise figure at 2 GHz, port 1 to port 2 and port 2 to port 3
.param iref = 100u

XDUT p1 p2 p3 vdd 0 iref qcirc

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* Drive port 1 from a noiseless 50 ohm, end port 2 in a noiseless load and port 3 in a noisy 50 ohm
VS1 s1 0 DC 0 AC 1
RS1 s1 p1 50 noisy=0
VS2 s2 0 DC 0 AC 0
RS2 s2 p2 50 noisy=0
VS3 s3 0 DC 0 AC 0
RS3 s3 p3 50

* Run port 1 to port 2, then port 2 to port 3 with port 1 ended in a noisy 50 ohm
.control
set num_threads=1
set filetype=ascii
noise v(p2) vs1 lin 1 2e9 2e9
write noise21.raw inoise_spectrum onoise_spectrum
alter vs1 acmag = 0
alter vs2 acmag = 1
alter rs1 noisy = 1
alter rs3 noisy = 0
noise v(p3) vs2 lin 1 2e9 2e9
write noise32.raw inoise_spectrum onoise_spectrum
.endc
.end
