* qcirc: third-order intercept from port 1 to port 2, tones at 1.995 and 2.005 GHz
.param iref = 100u

XDUT p1 p2 p3 vdd 0 iref qcirc

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* Drive port 1 with two tones of -25 dBm available power each and end ports 2 and 3 in 50 ohm
.param amplitude = {sqrt(0.4 * 10^(-25 / 10))}
VS1A s1 sa DC 0 SIN(0 {amplitude} 1.995e9)
VS1B sa 0 DC 0 SIN(0 {amplitude} 2.005e9)
RS1 s1 p1 50
RL2 p2 0 50
RL3 p3 0 50

* Settle for 20 ns, then keep one whole 200 ns period of both tones and a margin
.control
set num_threads=1
set filetype=ascii
tran 5p 225n 20n 5p
write twotone.raw v(s1) v(p2)
.endc
.end
